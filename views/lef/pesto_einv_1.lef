# pesto_einv_1: written by pesto cell from cells/pesto_einv_1.spice; not to be edited
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pesto_einv_1
    CLASS CORE ;
    FOREIGN pesto_einv_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.680 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.295 1.105 1.465 1.275 ;
                RECT 1.295 1.105 1.695 1.275 ;
                RECT 1.525 0.765 1.695 0.935 ;
                RECT 1.525 0.765 1.695 1.275 ;
                RECT 1.525 1.105 1.695 1.275 ;
                RECT 1.215 1.075 1.545 1.245 ;
        END
    END A
    PIN TE
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.605 1.105 0.775 1.275 ;
                RECT 0.605 1.105 0.775 1.615 ;
                RECT 0.605 1.445 0.775 1.615 ;
                RECT 0.605 1.445 1.005 1.615 ;
                RECT 0.835 1.445 1.005 1.615 ;
                RECT 0.835 1.445 1.235 1.615 ;
                RECT 1.065 1.445 1.235 1.615 ;
                RECT 1.065 1.445 1.465 1.615 ;
                RECT 1.295 1.445 1.465 1.615 ;
                RECT 1.295 1.445 1.695 1.615 ;
                RECT 1.525 1.445 1.695 1.615 ;
                RECT 1.525 1.445 1.925 1.615 ;
                RECT 1.755 1.445 1.925 1.615 ;
                RECT 1.755 1.445 2.155 1.615 ;
                RECT 1.985 1.105 2.155 1.275 ;
                RECT 1.985 1.105 2.385 1.275 ;
                RECT 1.985 1.445 2.155 1.615 ;
                RECT 1.985 1.445 2.385 1.615 ;
                RECT 2.215 1.105 2.385 1.275 ;
                RECT 2.215 1.105 2.385 1.615 ;
                RECT 2.215 1.445 2.385 1.615 ;
                RECT 0.525 1.075 0.855 1.245 ;
                RECT 1.905 1.075 2.235 1.245 ;
        END
    END TE
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 3.680 0.240 ;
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
                RECT -0.190 1.305 3.870 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 3.680 2.960 ;
        END
    END VPWR
    PIN Z
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 2.445 0.255 2.615 0.510 ;
                RECT 2.675 2.210 2.845 2.455 ;
                RECT 2.445 0.425 2.615 0.595 ;
                RECT 2.445 0.425 2.845 0.595 ;
                RECT 2.675 0.425 2.845 0.595 ;
                RECT 2.675 0.425 3.075 0.595 ;
                RECT 2.675 2.125 2.845 2.295 ;
                RECT 2.675 2.125 3.075 2.295 ;
                RECT 2.905 0.425 3.075 0.595 ;
                RECT 2.905 2.125 3.075 2.295 ;
                RECT 2.905 2.125 3.305 2.295 ;
                RECT 3.135 1.445 3.305 1.615 ;
                RECT 3.135 1.445 3.305 1.955 ;
                RECT 3.135 1.785 3.305 1.955 ;
                RECT 3.135 1.785 3.305 2.295 ;
                RECT 3.135 2.125 3.305 2.295 ;
        END
    END Z
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 3.680 0.085 ;
            RECT 0.000 2.635 3.680 2.805 ;
            RECT 0.145 0.425 0.315 0.595 ;
            RECT 0.145 0.425 0.315 0.935 ;
            RECT 0.145 0.425 0.545 0.595 ;
            RECT 0.145 0.765 0.315 0.935 ;
            RECT 0.145 0.765 0.315 1.275 ;
            RECT 0.145 1.105 0.315 1.275 ;
            RECT 0.145 1.105 0.315 1.615 ;
            RECT 0.145 1.445 0.315 1.615 ;
            RECT 0.145 1.445 0.315 1.955 ;
            RECT 0.145 1.785 0.315 1.955 ;
            RECT 0.145 1.785 0.315 2.295 ;
            RECT 0.145 1.785 0.545 1.955 ;
            RECT 0.145 2.125 0.315 2.295 ;
            RECT 0.145 2.125 0.545 2.295 ;
            RECT 0.375 0.255 0.545 0.510 ;
            RECT 0.375 0.425 0.545 0.595 ;
            RECT 0.375 1.785 0.545 1.955 ;
            RECT 0.375 1.785 0.775 1.955 ;
            RECT 0.375 2.125 0.545 2.295 ;
            RECT 0.375 2.210 0.545 2.455 ;
            RECT 0.605 1.785 0.775 1.955 ;
            RECT 0.605 1.785 1.005 1.955 ;
            RECT 0.835 0.000 1.005 0.510 ;
            RECT 0.835 0.255 1.005 0.510 ;
            RECT 0.835 0.425 1.005 0.595 ;
            RECT 0.835 1.785 1.005 1.955 ;
            RECT 0.835 1.785 1.235 1.955 ;
            RECT 0.835 2.125 1.005 2.295 ;
            RECT 0.835 2.210 1.005 2.455 ;
            RECT 0.835 2.210 1.005 2.720 ;
            RECT 1.065 1.785 1.235 1.955 ;
            RECT 1.065 1.785 1.465 1.955 ;
            RECT 1.295 1.785 1.465 1.955 ;
            RECT 1.295 1.785 1.695 1.955 ;
            RECT 1.525 1.785 1.695 1.955 ;
            RECT 1.525 1.785 1.695 2.295 ;
            RECT 1.525 1.785 1.925 1.955 ;
            RECT 1.525 2.125 1.695 2.295 ;
            RECT 1.525 2.125 1.925 2.295 ;
            RECT 1.755 1.785 1.925 1.955 ;
            RECT 1.755 1.785 2.155 1.955 ;
            RECT 1.755 2.125 1.925 2.295 ;
            RECT 1.985 1.785 2.155 1.955 ;
            RECT 1.985 1.785 2.385 1.955 ;
            RECT 2.215 1.785 2.385 1.955 ;
            RECT 2.215 1.785 2.615 1.955 ;
            RECT 2.445 1.785 2.615 1.955 ;
            RECT 2.445 1.785 2.845 1.955 ;
            RECT 2.675 1.105 2.845 1.275 ;
            RECT 2.675 1.105 2.845 1.615 ;
            RECT 2.675 1.105 3.075 1.275 ;
            RECT 2.675 1.445 2.845 1.615 ;
            RECT 2.675 1.445 2.845 1.955 ;
            RECT 2.675 1.785 2.845 1.955 ;
            RECT 2.825 1.075 3.155 1.245 ;
            RECT 2.905 1.105 3.075 1.275 ;
        LAYER met1 ;
            RECT 2.845 0.395 3.135 0.625 ;
            RECT 2.920 0.440 3.060 0.580 ;
            RECT 2.920 0.440 3.060 0.920 ;
            RECT 2.920 0.780 3.060 0.920 ;
            RECT 2.920 0.780 3.060 1.260 ;
            RECT 2.920 1.120 3.060 1.260 ;
            RECT 2.920 1.120 3.290 1.260 ;
            RECT 3.075 1.415 3.365 1.645 ;
            RECT 3.150 1.120 3.290 1.260 ;
            RECT 3.150 1.120 3.290 1.600 ;
            RECT 3.150 1.460 3.290 1.600 ;
    END
END pesto_einv_1
END LIBRARY
