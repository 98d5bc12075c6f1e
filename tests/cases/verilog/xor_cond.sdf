(DELAYFILE (SDFVERSION "3.0") (DESIGN "xor_chain") (DIVIDER /) (VOLTAGE 1.200:1.200:1.200) (TEMPERATURE 25.000:25.000:25.000) (TIMESCALE 1ns)
 (CELL (CELLTYPE "inv") (INSTANCE u1) (DELAY (ABSOLUTE (IOPATH A Y (0.100000:0.100000:0.100000) (0.200000:0.200000:0.200000)))))
 (CELL (CELLTYPE "xor2") (INSTANCE u2) (DELAY (ABSOLUTE
  (COND B == 1'b1 (IOPATH (posedge A) X (0.700000:0.700000:0.700000) (0.800000:0.800000:0.800000)))
  (COND B == 1'b1 (IOPATH (negedge A) X (0.900000:0.900000:0.900000) (1.100000:1.100000:1.100000))))))
)
