(DELAYFILE (SDFVERSION "3.0") (DESIGN "xor_chain") (DIVIDER /) (VOLTAGE 1.200:1.200:1.200) (TEMPERATURE 25.000:25.000:25.000) (TIMESCALE 1ns)
 (CELL (CELLTYPE "inv") (INSTANCE u1) (DELAY (ABSOLUTE (IOPATH A Y (0.100000:0.100000:0.100000) (0.200000:0.200000:0.200000)))))
 (CELL (CELLTYPE "xor2") (INSTANCE u2) (DELAY (ABSOLUTE
  (IOPATH (posedge A) X (0.300000:0.300000:0.300000) (0.400000:0.400000:0.400000))
  (IOPATH (negedge A) X (0.500000:0.500000:0.500000) (0.600000:0.600000:0.600000)))))
)
