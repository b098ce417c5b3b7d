VERSION 5.8 ;
DESIGN sar_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 165155 ;
END DESIGN
