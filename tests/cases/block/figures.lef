# figures: masters of figures.def
VERSION 5.8 ;
MACRO big
  CLASS CORE ;
  SIZE 1.84 BY 2.72 ;
END big
MACRO small
  CLASS CORE ;
  SIZE 0.92 BY 2.72 ;
END small
MACRO sky130_fd_sc_hd__fill_1
  CLASS CORE SPACER ;
  SIZE 0.46 BY 2.72 ;
END sky130_fd_sc_hd__fill_1
END LIBRARY
