VIA M1M2_PR DEFAULT
  LAYER met1 ;
    RECT -0.16 -0.13 0.16 0.13 ;
  LAYER met2 ;
    RECT -0.15 -0.16 0.15 0.16 ;
END M1M2_PR
