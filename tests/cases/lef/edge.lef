# Met1 touching the band edge from below, and met1 5 nm into it
VERSION 5.7 ;
MACRO edge_cell
  OBS
      LAYER met1 ;
        RECT 0.100 0.000 0.300 0.240 ;
        RECT 0.500 0.235 0.700 0.245 ;
  END
END edge_cell
END LIBRARY
