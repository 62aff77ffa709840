sink unit candidates against the 2/8 ibn diode at the folding-node level
* Hand run: ngspice -b runs/sink_unit_mirror.sp, once for each of tt, ss and ff on the .lib
* line; runs/sink_unit_mirror.txt has the results.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
Ibn 0 ibn 1u
XBN ibn ibn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vd d 0 0.31

* present unit, 2/8
Va d a 0
XA a ibn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* four times the area at the same W/L
Vb d b 0
XB b ibn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* half the current at the diode's width, two of them a 2/8 unit
Vc d c 0
XC c ibn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
foreach t 0 27 70
  set temp=$t
  op
  echo "T=$t unit_2_8=$&i(va) unit_4_16=$&i(vb) unit_2_16=$&i(vc)"
end
.endc
.end
