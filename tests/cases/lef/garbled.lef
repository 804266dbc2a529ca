# A met1 rectangle with a broken number
VERSION 5.7 ;
MACRO garbled_cell
  OBS
      LAYER met1 ;
        RECT 0.1 0.5 0.5x 0.9 ;
  END
END garbled_cell
END LIBRARY
