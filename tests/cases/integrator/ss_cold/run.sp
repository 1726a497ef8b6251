xcp outp zp sky130_fd_pr__cap_mim_m3_1 w=102.26 l=102.26
xrp zp 0 0 sky130_fd_pr__res_generic_nd w=5 l=15.62
xcn outn zn sky130_fd_pr__cap_mim_m3_1 w=102.26 l=102.26
xrn zn 0 0 sky130_fd_pr__res_generic_nd w=5 l=15.62
