# ------------------------------------------------------------------------------
# prelix__inv_1.lef     Test input: unit area sum
# ------------------------------------------------------------------------------
VERSION 5.7 ;

MACRO prelix__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.040 ;
  SITE prelix_core ;
END prelix__inv_1

END LIBRARY
