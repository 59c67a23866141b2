# A library with no macro
VERSION 5.7 ;
END LIBRARY
