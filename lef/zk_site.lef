# zk_site, written by zone-knit site
VERSION 5.8 ;
SITE zk_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 4.08 ;
END zk_site

END LIBRARY
