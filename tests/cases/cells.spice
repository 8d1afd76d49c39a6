* two cells with their pins out of alphabetical order and a continued line
.subckt cell_nand Y B A VGND VNB
+ VPB VPWR
m1 Y A VPWR VPB pmos
.ends

.subckt cell_flop VPWR Q CLK D RESET_B VGND VPB VNB Q_N
.ends
