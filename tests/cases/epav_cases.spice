* ---------------------------------------------------------------------------
* epav_cases.spice : made-up cells for the cell-model tests
* ---------------------------------------------------------------------------

* two-input NAND of kit devices
.subckt epav_case_nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 Y A mid VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* AND with an inverted input, Y = A & !B, built as NOR(!A, B)
.subckt epav_case_andn A B VGND VNB VPB VPWR Y
X0 an A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 an A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 top an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 Y B top VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X4 Y an VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* Y = A & (B | C), three side states sensitise A
.subckt epav_case_andor A B C VGND VNB VPB VPWR Y
X0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 n1 B up VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 up C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X3 n1 A down VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 down B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X5 down C VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X6 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X7 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

* latch, Q = D while SLEEP_B is high, whose data reaches the pass gate through
* a loaded inverter, so data may change before SLEEP_B falls and still be held
.subckt epav_case_slow_latch D SLEEP_B VGND VNB VPB VPWR Q
X0 en_b SLEEP_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 en_b SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 VGND dn VGND VNB sky130_fd_pr__nfet_01v8 w=2e+06u l=2e+06u
X5 s SLEEP_B dn VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 s en_b dn VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X7 Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X8 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X9 qi s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X10 qi s VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X11 k1 qi VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X12 s SLEEP_B k1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X13 s en_b k2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X14 k2 qi VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
