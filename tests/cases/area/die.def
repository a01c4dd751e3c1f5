VERSION 5.8 ;
DESIGN made_up ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 200000 150000 ) ;
END DESIGN
