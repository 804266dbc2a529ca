# Met1 drawn as a polygon, which the band reader does not read
VERSION 5.7 ;
MACRO polygon_cell
  OBS
      LAYER met1 ;
        POLYGON 0.1 0.5 0.5 0.5 0.5 0.9 0.1 0.9 ;
  END
END polygon_cell
END LIBRARY
