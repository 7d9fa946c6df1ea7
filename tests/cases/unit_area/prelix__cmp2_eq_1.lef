# ------------------------------------------------------------------------------
# prelix__cmp2_eq_1.lef     Test input: unit area sum
# ------------------------------------------------------------------------------
VERSION 5.7 ;

MACRO prelix__cmp2_eq_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.040 ;
  SITE prelix_core ;
END prelix__cmp2_eq_1

END LIBRARY
