VERSION 5.8 ;
DESIGN made_up ;
UNITS DISTANCE MICRONS 1000 ;
END DESIGN
