.subckt unclosed a vss
Xn a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
