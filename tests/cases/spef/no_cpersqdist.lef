LAYER met1
  TYPE ROUTING ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
  EDGECAPACITANCE 40.567E-6 ;
END met1
