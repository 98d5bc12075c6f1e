(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "case")
 (DATE "written for tests/test_sdf.py in the form of OpenSTA 3.1 write_sdf -include_typ -digits 6")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.200::1.200)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "case")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT in u1/A (0.000000:0.000000:0.000000))
    (INTERCONNECT u1/Y u2/A (-0.030000:-0.035000:-0.040000) (-0.010000:-0.015000:-0.020000))
    (INTERCONNECT u2/Y u3/A (0.000000:0.000000:0.000000))
    (INTERCONNECT u3/X u4/A (0.000000:0.000000:0.000000))
    (INTERCONNECT u4/X out (0.000000:0.000000:0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "inv")
  (INSTANCE u1)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.300000:0.310000:0.320000) (0.250000:0.260000:0.270000))
   )
  )
 )
 (CELL
  (CELLTYPE "inv")
  (INSTANCE u2)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.200000:0.210000:0.220000) (0.150000:0.160000:0.170000))
   )
  )
 )
 (CELL
  (CELLTYPE "xor2")
  (INSTANCE u3)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.120000:0.121000:0.122000) (0.130000:0.131000:0.132000))
    (COND B == 1'b1
     (IOPATH A X (0.100000:0.101000:0.102000) (0.090000:0.091000:0.092000)))
    (COND B == 1'b0
     (IOPATH A X (0.110000:0.111000:0.112000) (0.115000:0.116000:0.117000)))
    (IOPATH B X (0.000000:0.000000:0.000000))
    (COND A == 1'b1
     (IOPATH B X (0.000000:0.000000:0.000000)))
    (COND A == 1'b0
     (IOPATH B X (0.000000:0.000000:0.000000)))
   )
  )
 )
 (CELL
  (CELLTYPE "buf")
  (INSTANCE u4)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.060000:0.061000:0.062000) (0.070000:0.071000:0.072000))
   )
  )
 )
)
