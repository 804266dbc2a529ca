# pesto_einvtg_1: written by pesto cell from cells/pesto_einvtg_1.spice; not to be edited
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pesto_einvtg_1
    CLASS CORE ;
    FOREIGN pesto_einvtg_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.220 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.755 1.105 1.925 1.275 ;
                RECT 1.755 1.105 2.155 1.275 ;
                RECT 1.985 0.765 2.155 0.935 ;
                RECT 1.985 0.765 2.155 1.275 ;
                RECT 1.985 1.105 2.155 1.275 ;
                RECT 1.675 1.075 2.005 1.245 ;
        END
    END A
    PIN TE
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.065 1.105 1.235 1.275 ;
                RECT 1.065 1.105 1.465 1.275 ;
                RECT 1.295 1.105 1.465 1.275 ;
                RECT 1.295 1.105 1.465 1.615 ;
                RECT 1.295 1.445 1.465 1.615 ;
                RECT 1.295 1.445 1.695 1.615 ;
                RECT 1.525 1.445 1.695 1.615 ;
                RECT 1.525 1.445 1.925 1.615 ;
                RECT 1.755 1.445 1.925 1.615 ;
                RECT 1.755 1.445 2.155 1.615 ;
                RECT 1.985 1.445 2.155 1.615 ;
                RECT 1.985 1.445 2.385 1.615 ;
                RECT 2.215 1.445 2.385 1.615 ;
                RECT 2.215 1.445 2.615 1.615 ;
                RECT 2.445 1.105 2.615 1.275 ;
                RECT 2.445 1.105 2.615 1.615 ;
                RECT 2.445 1.445 2.615 1.615 ;
                RECT 0.985 1.075 1.315 1.245 ;
                RECT 2.365 1.075 2.695 1.245 ;
        END
    END TE
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 3.220 0.240 ;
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
                RECT -0.190 1.305 3.410 2.910 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 3.220 2.960 ;
        END
    END VPWR
    PIN Z
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 0.835 2.210 1.005 2.455 ;
                RECT 1.065 0.255 1.235 0.510 ;
                RECT 0.605 0.765 0.775 0.935 ;
                RECT 0.605 0.765 0.775 1.275 ;
                RECT 0.605 1.105 0.775 1.275 ;
                RECT 0.605 1.105 0.775 1.615 ;
                RECT 0.605 1.445 0.775 1.615 ;
                RECT 0.605 1.445 1.005 1.615 ;
                RECT 0.835 1.445 1.005 1.615 ;
                RECT 0.835 1.445 1.005 1.955 ;
                RECT 0.835 1.785 1.005 1.955 ;
                RECT 0.835 1.785 1.005 2.295 ;
                RECT 0.835 2.125 1.005 2.295 ;
                RECT 1.065 0.425 1.235 0.595 ;
        END
    END Z
    OBS
        LAYER li1 ;
            RECT 0.000 -0.085 3.220 0.085 ;
            RECT 0.000 2.635 3.220 2.805 ;
            RECT 0.145 0.425 0.315 0.595 ;
            RECT 0.145 0.425 0.315 0.935 ;
            RECT 0.145 0.425 0.545 0.595 ;
            RECT 0.145 0.765 0.315 0.935 ;
            RECT 0.145 0.765 0.315 1.275 ;
            RECT 0.145 1.105 0.315 1.275 ;
            RECT 0.145 1.105 0.315 1.615 ;
            RECT 0.145 1.445 0.315 1.615 ;
            RECT 0.375 0.425 0.545 0.595 ;
            RECT 0.375 0.425 0.775 0.595 ;
            RECT 0.375 2.125 0.545 2.295 ;
            RECT 0.375 2.210 0.545 2.455 ;
            RECT 0.525 0.425 0.855 0.595 ;
            RECT 0.605 0.425 0.775 0.595 ;
            RECT 1.295 1.785 1.465 1.955 ;
            RECT 1.295 1.785 1.695 1.955 ;
            RECT 1.525 0.255 1.695 0.510 ;
            RECT 1.525 0.425 1.695 0.595 ;
            RECT 1.525 1.785 1.695 1.955 ;
            RECT 1.525 1.785 1.925 1.955 ;
            RECT 1.525 2.125 1.695 2.295 ;
            RECT 1.525 2.125 1.925 2.295 ;
            RECT 1.525 2.210 1.695 2.455 ;
            RECT 1.755 1.785 1.925 1.955 ;
            RECT 1.755 1.785 2.155 1.955 ;
            RECT 1.755 2.125 1.925 2.295 ;
            RECT 1.985 1.785 2.155 1.955 ;
            RECT 1.985 1.785 2.385 1.955 ;
            RECT 2.215 0.000 2.385 0.510 ;
            RECT 2.215 0.255 2.385 0.510 ;
            RECT 2.215 0.425 2.385 0.595 ;
            RECT 2.215 1.785 2.385 1.955 ;
            RECT 2.215 1.785 2.615 1.955 ;
            RECT 2.215 2.125 2.385 2.295 ;
            RECT 2.215 2.210 2.385 2.455 ;
            RECT 2.215 2.210 2.385 2.720 ;
            RECT 2.445 1.785 2.615 1.955 ;
            RECT 2.445 1.785 2.845 1.955 ;
            RECT 2.675 0.255 2.845 0.510 ;
            RECT 2.675 0.425 2.845 0.595 ;
            RECT 2.675 0.425 3.075 0.595 ;
            RECT 2.675 1.785 2.845 1.955 ;
            RECT 2.675 1.785 3.075 1.955 ;
            RECT 2.675 2.125 2.845 2.295 ;
            RECT 2.675 2.125 3.075 2.295 ;
            RECT 2.675 2.210 2.845 2.455 ;
            RECT 2.905 0.425 3.075 0.595 ;
            RECT 2.905 0.425 3.075 0.935 ;
            RECT 2.905 0.765 3.075 0.935 ;
            RECT 2.905 0.765 3.075 1.275 ;
            RECT 2.905 1.105 3.075 1.275 ;
            RECT 2.905 1.105 3.075 1.615 ;
            RECT 2.905 1.445 3.075 1.615 ;
            RECT 2.905 1.445 3.075 1.955 ;
            RECT 2.905 1.785 3.075 1.955 ;
            RECT 2.905 1.785 3.075 2.295 ;
            RECT 2.905 2.125 3.075 2.295 ;
        LAYER met1 ;
            RECT 0.085 1.415 0.375 1.645 ;
            RECT 0.160 1.460 0.300 1.600 ;
            RECT 0.160 1.460 0.300 1.940 ;
            RECT 0.160 1.800 0.300 1.940 ;
            RECT 0.160 1.800 0.530 1.940 ;
            RECT 0.315 2.095 0.605 2.325 ;
            RECT 0.390 1.800 0.530 1.940 ;
            RECT 0.390 1.800 0.760 1.940 ;
            RECT 0.390 2.140 0.530 2.280 ;
            RECT 0.390 2.140 0.760 2.280 ;
            RECT 0.620 1.800 0.760 1.940 ;
            RECT 0.620 1.800 0.990 1.940 ;
            RECT 0.620 2.140 0.760 2.280 ;
            RECT 0.620 2.140 0.990 2.280 ;
            RECT 0.775 1.415 1.065 1.645 ;
            RECT 0.850 1.120 0.990 1.260 ;
            RECT 0.850 1.120 0.990 1.600 ;
            RECT 0.850 1.120 1.220 1.260 ;
            RECT 0.850 1.460 0.990 1.600 ;
            RECT 0.850 1.800 0.990 1.940 ;
            RECT 0.850 1.800 1.220 1.940 ;
            RECT 0.850 2.140 0.990 2.280 ;
            RECT 0.850 2.140 1.220 2.280 ;
            RECT 1.005 0.395 1.295 0.625 ;
            RECT 1.080 0.440 1.220 0.580 ;
            RECT 1.080 0.440 1.220 0.920 ;
            RECT 1.080 0.780 1.220 0.920 ;
            RECT 1.080 0.780 1.220 1.260 ;
            RECT 1.080 1.120 1.220 1.260 ;
            RECT 1.080 1.800 1.220 1.940 ;
            RECT 1.080 1.800 1.450 1.940 ;
            RECT 1.080 2.140 1.220 2.280 ;
            RECT 1.080 2.140 1.450 2.280 ;
            RECT 1.235 1.755 1.525 1.985 ;
            RECT 1.310 1.800 1.450 1.940 ;
            RECT 1.310 2.140 1.450 2.280 ;
            RECT 1.310 2.140 1.680 2.280 ;
            RECT 1.465 0.395 1.755 0.625 ;
            RECT 1.540 0.440 1.680 0.580 ;
            RECT 1.540 0.440 1.680 0.920 ;
            RECT 1.540 0.780 1.680 0.920 ;
            RECT 1.540 0.780 1.680 1.260 ;
            RECT 1.540 1.120 1.680 1.260 ;
            RECT 1.540 1.120 1.910 1.260 ;
            RECT 1.540 2.140 1.680 2.280 ;
            RECT 1.540 2.140 1.910 2.280 ;
            RECT 1.695 2.095 1.985 2.325 ;
            RECT 1.770 1.120 1.910 1.260 ;
            RECT 1.770 1.120 1.910 1.600 ;
            RECT 1.770 1.460 1.910 1.600 ;
            RECT 1.770 1.460 1.910 1.940 ;
            RECT 1.770 1.800 1.910 1.940 ;
            RECT 1.770 1.800 1.910 2.280 ;
            RECT 1.770 2.140 1.910 2.280 ;
    END
END pesto_einvtg_1
END LIBRARY
