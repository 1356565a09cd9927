VERSION 5.7 ;
MACRO first_cell
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END first_cell
MACRO no_size
  CLASS CORE ;
  SITE CoreSite ;
END no_size
MACRO second_cell
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
END second_cell
END LIBRARY
