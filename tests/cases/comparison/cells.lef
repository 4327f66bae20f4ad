MACRO cfg_dffms_1
  CLASS CORE ;
  SIZE 11.040 BY 3.780 ;
END cfg_dffms_1
MACRO rbuf_2
  CLASS CORE ;
END rbuf_2
