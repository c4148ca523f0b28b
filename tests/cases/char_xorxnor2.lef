# area of the stand-in dual-rail cell
MACRO char_xorxnor2
  SIZE 4.32 BY 7.56 ;
END char_xorxnor2
