VERSION 5.8 ;
DESIGN sar_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 165155 120000 ) ;
ROW ROW_0 CoreSite 17760 18900 N DO 270 BY 1 STEP 480 0 ;
END DESIGN
