VERSION 5.8 ; 
MACRO magpie_pnp_array ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 22.430 BY 22.430 ;
    PIN E1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 10.715 21.430 11.715 22.430 ; 
        END 
    END E1 
    PIN E2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER met3 ;
                RECT 10.715 0.000 11.715 1.000 ; 
        END 
    END E2 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER met1 ;
                RECT 0.125 10.960 0.630 11.465 ; 
        END 
    END VSS 
    OBS 
        LAYER li1 ;
            RECT 0.000 0.000 22.430 22.430 ; 
        LAYER met1 ;
            RECT 0.000 0.000 22.430 22.430 ; 
        LAYER met2 ;
            RECT 0.000 0.000 22.430 22.430 ; 
        LAYER met3 ;
            RECT 0.000 0.000 22.430 22.430 ; 
    END 
END magpie_pnp_array 
END LIBRARY 

