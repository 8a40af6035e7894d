VERSION 5.7 ;
MACRO RM_TEST_1P_256x4_c1
  CLASS BLOCK ;
  SIZE 50.0 BY 20.0 ;
END RM_TEST_1P_256x4_c1
END LIBRARY
