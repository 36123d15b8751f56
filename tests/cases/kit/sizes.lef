VERSION 5.7 ;
MACRO sky130_fd_sc_hd__casework_good_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
END sky130_fd_sc_hd__casework_good_1
MACRO sky130_fd_sc_hd__casework_nosize_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
END sky130_fd_sc_hd__casework_nosize_1
MACRO sky130_fd_sc_hd__casework_badsize_1
  CLASS CORE ;
  SIZE 1.840 2.720 ;
END sky130_fd_sc_hd__casework_badsize_1
MACRO sky130_fd_sc_hd__casework_open_1
  CLASS CORE ;
END LIBRARY
