# ------------------------------------------------------------------------------
# prelix__prestop2_lt_1.lef     Test input: unit area sum
# ------------------------------------------------------------------------------
VERSION 5.7 ;

MACRO prelix__prestop2_lt_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 2.040 ;
  SITE prelix_core ;
END prelix__prestop2_lt_1

END LIBRARY
