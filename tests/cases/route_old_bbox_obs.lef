# Planted fault for signoff/route_lef.py (make route): the core's LEF as the LEF writer once wrote it, with only
# the MACRO line corrected. Each metal's obstruction is the bounding box
# of everything on it, which buries outp/outn on TopMetal2: OpenROAD finds no access point
# (DRT-0073). The route check must fail on it.
VERSION 5.8 ; 
MACRO sro_core
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 356.000 BY 233.040 ;
    PIN q 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 176.385 0.000 176.675 0.580 ; 
        END 
    END q 
    PIN rfn 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 162.600 0.000 162.890 0.580 ; 
        END 
    END rfn 
    PIN rfp 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 193.110 0.000 193.400 0.580 ; 
        END 
    END rfp 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 177.710 0.580 178.290 0.950 ; 
        END 
    END VSS 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 174.140 36.320 181.860 40.180 ; 
        END 
    END VDD 
    PIN outp 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 95.710 53.180 99.570 57.040 ; 
        END 
    END outp 
    PIN outn 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 240.710 53.180 244.570 57.040 ; 
        END 
    END outn 
    OBS 
        LAYER Metal1 ;
            RECT 161.460 0.580 194.540 10.150 ; 
        LAYER Metal2 ;
            RECT 161.500 1.460 194.500 9.270 ; 
        LAYER Metal3 ;
            RECT 162.600 0.000 193.400 12.390 ; 
        LAYER Metal4 ;
            RECT 167.005 10.390 188.995 12.390 ; 
        LAYER Metal5 ;
            RECT 159.615 10.390 196.385 32.320 ; 
        LAYER TopMetal1 ;
            RECT 60.710 10.390 287.140 88.040 ; 
        LAYER TopMetal2 ;
            RECT 5.000 9.460 351.000 228.040 ; 
    END 
END sro_core 
END LIBRARY 
