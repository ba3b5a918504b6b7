VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
this is not a technology LEF: the layer section was cut off
