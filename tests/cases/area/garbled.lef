MACRO sky130_fd_sc_hd__inv_1
  SIZE 1.380 2.720 ;
END sky130_fd_sc_hd__inv_1
