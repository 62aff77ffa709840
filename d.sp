ladder
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 70
Vdd vdd 0 1.8
Ib vdd vbn 1u
XD vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5a b5 vbn m5 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU5b m5 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1.91 l=15.5 ad=0.5539 as=0.5539 pd=4.3999999999999995 ps=4.3999999999999995
XR1 n1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4a b4 vbn m4 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU4b m4 vbn n1 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2 n2 vbn n1 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3a b3 vbn m3 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU3b m3 vbn n2 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR3 n3 vbn n2 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2a b2 vbn m2 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU2b m2 vbn n3 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR4 n4 vbn n3 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1a b1 vbn m1 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU1b m1 vbn n4 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR5 n5 vbn n4 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU0a b0 vbn m0 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XU0b m0 vbn n5 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR6 n6 vbn n5 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUha bh vbn mh 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUhb mh vbn n6 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR7 n7 vbn n6 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUqa bq vbn mq 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUqb mq vbn n7 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUta bt vbn mt 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUtb mt vbn n7 0 sky130_fd_pr__nfet_01v8 w=2 l=15.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vb5 b5 0 0.3
Vb4 b4 0 0.3
Vb3 b3 0 0.3
Vb2 b2 0 0.3
Vb1 b1 0 0.3
Vb0 b0 0 0.3
Vbh bh 0 0.3
Vbq bq 0 0.3
Vbt bt 0 0.3
.control
op
print -i(Vb5)
print -i(Vb4)
print -i(Vb3)
print -i(Vb2)
print -i(Vb1)
print -i(Vb0)
print -i(Vbh)
print -i(Vbq)
print -i(Vbt)
.endc
.end
