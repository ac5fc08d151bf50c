VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN loud_logic ;
UNITS DISTANCE MICRONS 1000 ;
ROW ROW_0 unithd 2300 2720 N DO 338 BY 1 STEP 460 0 ;
END DESIGN
