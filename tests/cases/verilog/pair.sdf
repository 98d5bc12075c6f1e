(DELAYFILE (SDFVERSION "3.0") (DESIGN "pair") (DIVIDER /) (VOLTAGE 1.200:1.200:1.200) (TEMPERATURE 25.000:25.000:25.000) (TIMESCALE 1ns)
 (CELL (CELLTYPE "pair") (INSTANCE) (DELAY (ABSOLUTE (INTERCONNECT u1/Y u2/A (0.009000:0.010000:0.011000) (0.018000:0.020000:0.022000)))))
 (CELL (CELLTYPE "inv") (INSTANCE u1) (DELAY (ABSOLUTE (IOPATH A Y (0.090000:0.100000:0.110000) (0.180000:0.200000:0.220000)))))
 (CELL (CELLTYPE "inv") (INSTANCE u2) (DELAY (ABSOLUTE (IOPATH A Y (0.270000:0.300000:0.330000) (0.630000:0.700000:0.770000)))))
)
