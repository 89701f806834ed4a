# kit: stand-in kit LEF with one WELLTAP
VERSION 5.7 ;
SITE unithd
  CLASS CORE ;
  SIZE 0.46 BY 2.72 ;
END unithd
MACRO sky130_fd_sc_hd__mux2_1
  CLASS CORE ;
  SIZE 4.14 BY 2.72 ;
  PIN X
    DIRECTION OUTPUT ;
  END X
END sky130_fd_sc_hd__mux2_1
MACRO sky130_fd_sc_hd__tapvpwrvgnd_1
  CLASS CORE WELLTAP ;
  SIZE 0.46 BY 2.72 ;
  PIN VPWR
    DIRECTION INOUT ;
    PORT
      CLASS CORE ;
    END
  END VPWR
END sky130_fd_sc_hd__tapvpwrvgnd_1
MACRO sky130_fd_sc_hd__fill_1
  CLASS CORE SPACER ;
  SIZE 0.46 BY 2.72 ;
END sky130_fd_sc_hd__fill_1
MACRO sky130_fd_sc_hd__buf_1
  CLASS CORE ;
  SIZE 1.38 BY 2.72 ;
END sky130_fd_sc_hd__buf_1
MACRO sky130_fd_sc_hd__clkbuf_1
  CLASS CORE ;
  SIZE 1.38 BY 2.72 ;
END sky130_fd_sc_hd__clkbuf_1
MACRO sky130_fd_sc_hd__decap_4
  CLASS CORE SPACER ;
  SIZE 1.84 BY 2.72 ;
END sky130_fd_sc_hd__decap_4
MACRO sky130_fd_sc_hd__fill_8
  CLASS CORE SPACER ;
  SIZE 3.68 BY 2.72 ;
END sky130_fd_sc_hd__fill_8
MACRO sky130_fd_sc_hd__mux2_2
  CLASS CORE ;
  SIZE 4.6 BY 2.72 ;
END sky130_fd_sc_hd__mux2_2
MACRO sky130_fd_sc_hd__nand2_1
  CLASS CORE ;
  SIZE 1.38 BY 2.72 ;
END sky130_fd_sc_hd__nand2_1
END LIBRARY
