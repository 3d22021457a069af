* TRIM CODE HELD AT MID-SCALE THROUGH 1 KOHM
Rd4 d4 0 1k
Rd3 d3 0 1k
Rd2 d2 0 1k
Rd1 d1 0 1k
Rd0 d0 0 1k
