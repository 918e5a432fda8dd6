* The synthetic rc netlist of dr_and2_1 with nT left unlabelled: its node and pieces carry a
* name of the extractor's own, as an unlabelled net's do.
.subckt dr_and2_1 CLK aF aT bF bT VGND VNB VPB VPWR yF yT
XPT dT__label11xt0 CLK__label0xt0 VPWR__label8xt0 VPB__label7xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
XKT dT__label11xt0 yT__label10xt1 VPWR__label8xt0 VPB__label7xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=1.5
XOPT yT__label10xt0 dT__label11xt2 VPWR__label8xt0 VPB__label7xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.3975 pd=3.53 as=0.21 ps=1.78 w=1.5 l=0.15
XONT yT__label10xt0 dT__label11xt2 VGND__label5xt0 VNB__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
XNT1 dT__label11xt1 aT__label2xt0 a_612_47#__label13xt0 VNB__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.15
XNT2 a_612_47#__label13xt0 bT__label4xt0 f__label16xt0 VNB__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.15
XDA dT__label11xt1 aF__label1xt0 VPWR__label8xt0 VNB__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.2226 ps=2.21 w=0.84 l=0.15
XPNT a_612_47#__label13xt0 CLK__label0xt0 VPWR__label8xt0 VPB__label7xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
XPF dF__label12xt0 CLK__label0xt0 VPWR__label8xt1 VPB__label7xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
XKF VPWR__label8xt1 yF__label9xt1 dF__label12xt0 VPB__label7xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=1.5
XOPF yF__label9xt0 dF__label12xt2 VPWR__label8xt1 VPB__label7xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.3975 pd=3.53 as=0.21 ps=1.78 w=1.5 l=0.15
XONF yF__label9xt0 dF__label12xt2 VGND__label5xt0 VNB__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
XNF1 dF__label12xt1 aF__label1xt1 x__label14xt0 VNB__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.15
XNF2 x__label14xt0 bT__label4xt1 f__label16xt0 VNB__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.15
XNF3 x__label14xt0 bF__label3xt0 f__label16xt0 VNB__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.2226 pd=2.21 as=0.1176 ps=1.12 w=0.84 l=0.15
XNF4 dF__label12xt1 aT__label2xt1 y__label15xt0 VNB__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.15
XNF5 y__label15xt0 bF__label3xt0 f__label16xt0 VNB__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.1176 ps=1.12 w=0.84 l=0.15
XPX x__label14xt0 CLK__label0xt1 VPWR__label8xt1 VPB__label7xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
XPY y__label15xt0 CLK__label0xt1 VPWR__label8xt1 VPB__label7xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
XFOOT f__label16xt0 CLK__label0xt1 VGND__label5xt0 VNB__label6xt0 sky130_fd_pr__nfet_01v8 ad=0.1764 pd=1.54 as=0.3339 ps=3.05 w=1.26 l=0.15
XPFOOT f__label16xt0 CLK__label0xt1 VPWR__label8xt1 VPB__label7xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
Rw0 CLK CLK__label0xt0 212.5
Rw1 CLK CLK__label0xt1 240.1
Rw2 aF aF__label1xt0 180.3
Rw3 aF aF__label1xt1 195.7
Rw4 aT aT__label2xt0 183.9
Rw5 aT aT__label2xt1 201.2
Rw6 bF bF__label3xt0 176.4
Rw7 bT bT__label4xt0 188.8
Rw8 bT bT__label4xt1 190.6
Rw9 VGND VGND__label5xt0 120.0
Rw10 VNB VNB__label6xt0 1500.0
Rw11 VPB VPB__label7xt0 310.0
Rw12 VPWR VPWR__label8xt0 150.2
Rw13 VPWR VPWR__label8xt1 149.8
Rw14 yF yF__label9xt0 95.5
Rw15 yF yF__label9xt1 260.0
Rw16 yT yT__label10xt0 96.1
Rw17 yT yT__label10xt1 258.3
Rw18 dT dT__label11xn0 40.2
Rw19 dT__label11xn0 dT__label11xt0 35.0
Rw20 dT__label11xn0 dT__label11xt1 33.3
Rw21 dT dT__label11xt2 51.7
Rw22 dF dF__label12xn0 40.9
Rw23 dF__label12xn0 dF__label12xt0 34.6
Rw24 dF__label12xn0 dF__label12xt1 33.8
Rw25 dF dF__label12xt2 52.0
Rw26 a_612_47# a_612_47#__label13xt0 60.4
Rw27 x x__label14xt0 61.0
Rw28 y y__label15xt0 59.8
Rw29 f f__label16xt0 45.3
Cw0 dT__label11xn0 VNB 1.2e-16
Cw1 dT__label11xt2 VGND__label5xt0 3e-17
Cw2 dT__label11xn0 dF__label12xn0 2e-17
Cw3 dT__label11xt0 dT__label11xt1 5e-18
Cw4 dT__label11xt0 yT__label10xt1 1e-17
Cw5 dF__label12xn0 VNB 1.1e-16
Cw6 dF__label12xt2 VGND__label5xt0 3e-17
Cw7 dF__label12xt0 yF__label9xt1 1e-17
Cw8 a_612_47#__label13xt0 VNB 6e-17
Cw9 a_612_47#__label13xt0 f__label16xt0 1.5e-17
Cw10 y__label15xt0 VNB 5.5e-17
Cw11 y__label15xt0 x__label14xt0 1.5e-17
Cw12 x__label14xt0 VNB 5e-17
Cw13 f__label16xt0 VNB 9e-17
Cw14 yT__label10xt0 VNB 8e-17
Cw15 yF__label9xt0 VNB 8e-17
Cw16 CLK__label0xt0 VPB__label7xt0 4e-17
Cw17 VPWR__label8xt0 VNB 2e-16
Cw18 aT__label2xt0 VNB 3e-17
.ends dr_and2_1
