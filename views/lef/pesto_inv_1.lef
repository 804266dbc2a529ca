# pesto_inv_1: written by pesto cell from cells/pesto_inv_1.spice; not to be edited
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pesto_inv_1
    CLASS CORE ;
    FOREIGN pesto_inv_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.380 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 1.105 0.775 1.275 ;
                RECT 0.525 1.075 0.855 1.245 ;
        END
    END A
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 1.380 0.240 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.145 -0.085 0.315 0.085 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT -0.190 1.305 1.570 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 1.380 2.960 ;
        END
    END VPWR
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.835 0.255 1.005 0.510 ;
                RECT 0.835 2.210 1.005 2.455 ;
                RECT 0.835 0.425 1.005 0.595 ;
                RECT 0.835 0.425 1.235 0.595 ;
                RECT 0.835 1.445 1.005 1.615 ;
                RECT 0.835 1.445 1.235 1.615 ;
                RECT 0.835 1.445 1.005 1.955 ;
                RECT 0.835 1.785 1.005 1.955 ;
                RECT 0.835 1.785 1.005 2.295 ;
                RECT 0.835 2.125 1.005 2.295 ;
                RECT 1.065 0.425 1.235 0.595 ;
                RECT 1.065 0.425 1.235 0.935 ;
                RECT 1.065 0.765 1.235 0.935 ;
                RECT 1.065 0.765 1.235 1.275 ;
                RECT 1.065 1.105 1.235 1.275 ;
                RECT 1.065 1.105 1.235 1.615 ;
                RECT 1.065 1.445 1.235 1.615 ;
        END
    END Y
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 1.380 0.085 ;
            RECT 0.000 2.635 1.380 2.805 ;
            RECT 0.375 0.000 0.545 0.510 ;
            RECT 0.375 0.255 0.545 0.510 ;
            RECT 0.375 0.425 0.545 0.595 ;
            RECT 0.375 1.445 0.545 1.615 ;
            RECT 0.375 1.445 0.545 1.955 ;
            RECT 0.375 1.785 0.545 1.955 ;
            RECT 0.375 1.785 0.545 2.295 ;
            RECT 0.375 2.125 0.545 2.295 ;
            RECT 0.375 2.210 0.545 2.455 ;
            RECT 0.375 2.210 0.545 2.720 ;
    END
END pesto_inv_1
END LIBRARY
