# A deliberate test case: magpie_emitter_cap.lef whose MACRO line names other_cap, so its END line does not match
VERSION 5.8 ; 
MACRO other_cap
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 70.480 BY 48.800 ;
    PIN BOT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 0.000 0.000 70.480 1.000 ; 
        END 
    END BOT 
    PIN TOP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met4 ;
                RECT 0.000 47.800 70.480 48.800 ; 
        END 
    END TOP 
    OBS 
        LAYER met3 ;
            RECT 0.000 0.000 70.480 48.800 ; 
        LAYER met4 ;
            RECT 0.000 0.000 70.480 48.800 ; 
    END 
END magpie_emitter_cap 
END LIBRARY 

