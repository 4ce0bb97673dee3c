* a made-up extracted netlist: two fingers of one device split by small wire resistors, a tap,
* a large poly resistance that must stay, and capacitors (one across a shorted resistor)
.subckt blk A B C
X1 A.t0 G S.t0 B nch w=1 l=2 ad=0.5 as=0.5 pd=3 ps=3
X2 A.t1 G S.t1 B nch w=1 l=2 ad=0.7 as=0.3 pd=4 ps=2
R1 A A.t0 12.5
R2 A A.t1 0.3k
R3 S.t0 S 17
R4 S.t1 S 1.5meg
R5 G C 2k
C1 A.t0 A 1f
C2 G B 0.2f
X3 S.t1 B ptap
.ends blk
