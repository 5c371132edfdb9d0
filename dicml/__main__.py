from dicml.cli import main

raise SystemExit(main())
