"""Verification: DRC (KLayout deck, Magic), guard-ring rule; each ends with one PASS/FAIL line."""
