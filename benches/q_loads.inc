* Q loads: a sky130_fd_sc_hd__dfxtp_1 D input and 20 fF on each output, fed from vload
XLOAD0 0 q0 0 0 vload vload load0 sky130_fd_sc_hd__dfxtp_1
XLOAD1 0 q1 0 0 vload vload load1 sky130_fd_sc_hd__dfxtp_1
XLOAD2 0 q2 0 0 vload vload load2 sky130_fd_sc_hd__dfxtp_1
XLOAD3 0 q3 0 0 vload vload load3 sky130_fd_sc_hd__dfxtp_1
CLOAD0 q0 0 20f
CLOAD1 q1 0 20f
CLOAD2 q2 0 20f
CLOAD3 q3 0 20f
