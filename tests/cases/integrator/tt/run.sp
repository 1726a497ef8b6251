xcp outp zp sky130_fd_pr__cap_mim_m3_1 w=103.21 l=103.21
xrp zp 0 0 sky130_fd_pr__res_high_po_5p73 l=6.65
xcn outn zn sky130_fd_pr__cap_mim_m3_1 w=103.21 l=103.21
xrn zn 0 0 sky130_fd_pr__res_high_po_5p73 l=6.65
