// Test bench of the generated behavioural models (build/release/verilog/dicml_latch.v, dicml_bias.v):
//  1. dicml_bias: VBN outputs X/0 before VDD and IREF, 1 ('good') TSETTLE after both.
//  2. divide-by-2 of two dicml_latch (master transparent on CK=1, slave on CK=0, slave outputs fed
//     back crossed): Q must follow the expected sequence 1,0,1,0,... one value per clock period.
//  3. the X behaviour of a single latch: unknown clock, CK==CKB, D==DB while transparent, a data
//     change in the same time step as the closing edge; and a normal differential edge gives no X.
// Prints one "ok"/"FAIL" line per check and "RESULT PASS" or "RESULT FAIL <n>" last.
// Run: iverilog -g2012 -o build/release/verilog/tb.vvp verilog/tb_divider.v \
//        build/release/verilog/dicml_latch.v build/release/verilog/dicml_bias.v && vvp build/release/verilog/tb.vvp
`timescale 1ps/1ps
module tb_divider;
  localparam integer TCK = 500;         // clock period (ps): 2 GHz
  localparam integer NCYC = 16;

  integer errors = 0;
  task check(input string what, input logic got, input logic want);
    begin
      if (got === want) $display("ok   %-48s got %b @%0t", what, got, $time);
      else begin $display("FAIL %-48s got %b want %b @%0t", what, got, want, $time); errors = errors + 1; end
    end
  endtask

  // supplies and bias
  reg vdd_r = 1'b0, vss_r = 1'b0, iref = 1'b0;
  wire vdd = vdd_r, vss = vss_r;       // inout supply ports need nets
  wire [7:0] vbn;
  dicml_bias #(.TSETTLE(1000)) xbias (.IREF(iref), .VBN0(vbn[0]), .VBN1(vbn[1]), .VBN2(vbn[2]), .VBN3(vbn[3]),
      .VBN4(vbn[4]), .VBN5(vbn[5]), .VBN6(vbn[6]), .VBN7(vbn[7]), .VDD(vdd), .VSS(vss));

  // divide-by-2
  reg ck = 1'b0, ckb = 1'b1;
  wire mq, mqb, q, qb;
  dicml_latch xm (.D(qb), .DB(q), .CK(ck), .CKB(ckb), .Q(mq), .QB(mqb), .VBN(vbn[0]), .VDD(vdd), .VSS(vss));
  dicml_latch xs (.D(mq), .DB(mqb), .CK(ckb), .CKB(ck), .Q(q), .QB(qb), .VBN(vbn[1]), .VDD(vdd), .VSS(vss));

  // single latch for the X checks
  reg d = 1'b0, db = 1'b1, c = 1'b0, cb = 1'b1;
  wire lq, lqb;
  dicml_latch xl (.D(d), .DB(db), .CK(c), .CKB(cb), .Q(lq), .QB(lqb), .VBN(vbn[2]), .VDD(vdd), .VSS(vss));

  integer k;
  logic want;
  initial begin
    // ---- 1. bias power-good
    #100;  check("bias: VBN0 before VDD and IREF is 0", vbn[0], 1'b0);
    vdd_r = 1'b1; #100; check("bias: VBN0 with VDD, no IREF is 0", vbn[0], 1'b0);
    iref = 1'bx; #2000; check("bias: VBN0 with IREF unknown is X", vbn[0], 1'bx);
    iref = 1'b1; #500; check("bias: VBN0 before TSETTLE is not yet good", vbn[0] === 1'b1, 1'b0);
    #600; check("bias: VBN7 good after VDD, IREF and TSETTLE", vbn[7], 1'b1);
    check("latch: Q is X before any valid clock/data", q, 1'bx);

    // ---- 2. divide-by-2. Start it: a transparent slave with the master's X output needs a known
    // state, so hold both latches' loop open for one period by forcing the master's data.
    force xm.D = 1'b1; force xm.DB = 1'b0;
    ck = 1'b1; ckb = 1'b0; #(TCK/2);       // master tracks 1
    ck = 1'b0; ckb = 1'b1; #(TCK/2);       // slave tracks master: q = 1
    release xm.D; release xm.DB;
    check("divider: q after start-up", q, 1'b1);
    want = 1'b1;
    for (k = 0; k < NCYC; k = k + 1) begin
      ck = 1'b1; ckb = 1'b0; #(TCK/2);     // master tracks qb
      check("divider: slave holds while CK=1", q, want);
      ck = 1'b0; ckb = 1'b1; #(TCK/2);     // slave takes the master's value
      want = ~want;
      check($sformatf("divider: cycle %0d q", k), q, want);
      check($sformatf("divider: cycle %0d qb", k), qb, ~want);
    end

    // ---- 3. X behaviour of one latch
    c = 1'b1; cb = 1'b0; d = 1'b1; db = 1'b0; #200; check("x: transparent, D=1 -> Q", lq, 1'b1);
    d = 1'b0; db = 1'b1; #200; check("x: transparent, D=0 -> Q", lq, 1'b0);
    c = 1'b0; cb = 1'b1; #200; d = 1'b1; db = 1'b0; #200;
    check("x: normal differential edge, then hold", lq, 1'b0);
    check("x: QB is ~Q in hold", lqb, 1'b1);
    c = 1'bx; #200; check("x: CK unknown -> Q X", lq, 1'bx);
    c = 1'b1; cb = 1'b0; #200; check("x: valid clock again tracks", lq, 1'b1);
    c = 1'b1; cb = 1'b1; #200; check("x: CK==CKB=1 -> Q X", lq, 1'bx);
    c = 1'b0; cb = 1'b1; #200; check("x: X stays held after CK==CKB", lq, 1'bx);
    c = 1'b1; cb = 1'b0; #200; check("x: tracks again", lq, 1'b1);
    c = 1'b0; cb = 1'b0; #200; check("x: CK==CKB=0 -> Q X", lq, 1'bx);
    c = 1'b1; cb = 1'b0; #200;
    d = 1'b1; db = 1'b1; #200; check("x: transparent with D==DB -> Q X", lq, 1'bx);
    check("x: QB X with D==DB", lqb, 1'bx);
    d = 1'b0; db = 1'b1; #200; check("x: valid data again", lq, 1'b0);
    // data change in the same time step as the closing edge: a race, X captured
    c = 1'b0; cb = 1'b1; d = 1'b1; db = 1'b0; #200; check("x: data with the closing edge -> Q X", lq, 1'bx);
    c = 1'b1; cb = 1'b0; #200; check("x: recovers when transparent", lq, 1'b1);
    // the same, closing edge written after the data change
    d = 1'b0; db = 1'b1; c = 1'b0; cb = 1'b1; #200; check("x: closing edge with data (other order) -> Q X", lq, 1'bx);
    // bias lost
    c = 1'b1; cb = 1'b0; #200; check("x: recovers", lq, 1'b0);
    iref = 1'b0; #200; check("x: bias lost -> Q X", lq, 1'bx);
    check("x: bias lost -> divider Q X", q, 1'bx);

    if (errors == 0) $display("RESULT PASS");
    else $display("RESULT FAIL %0d", errors);
    $finish;
  end
endmodule
