# Two met1 obstructions between the rails, one clipped at the lower band edge, beside
# rails, li1 and a second macro that must not count
VERSION 5.7 ;
MACRO band_cell
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  PIN VGND
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.380 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.100 0.100 1.200 2.600 ;
      LAYER met1 ;
        RECT 0.100 0.200 0.500 0.600 ;
        RECT 0.300 0.500 0.700 0.900 ;
  END
END band_cell
MACRO other_cell
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
  OBS
      LAYER met1 ;
        RECT 0.100 1.000 0.300 1.200 ;
  END
END other_cell
END LIBRARY
