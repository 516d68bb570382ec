.subckt test_mux inp inn test_inp test_inn xinp xinn outp outn test_outp test_outn test test_out_en vdd vss
* GATE DRIVES
* testb and testbuf both come from inside, so the kit buffer sees one small inverter per pin
XNT1 testb test vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 0.9 mA at 1.8 V, 0.55 pF of gates in under 1 ns
XPT1 testb test vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 3x for the tables' 150 uA/um
XNT2 testbuf testb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as XNT1
XPT2 testbuf testb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; as XPT1
XNE1 enb test_out_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; enb carries about 1.4 pF of output PMOS gates, an edge of a few ns
XPE1 enb test_out_en vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; 3x XNE1; the pads connect a clock period after release, so the edge is not critical
XNE2 en enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; as XNT1
XPE2 en enb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; as XPT1

* INPUT GATES
* The PMOS carries the 0.9 V input at ss_cold, where the NMOS with 0.9 V of source-to-bulk bias
* is near its threshold. L 0.35 has the lowest resistance per gate area there for both types.
XNIP xinp testb inp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  ; 108 kohm um at 0.9 V, ss_cold
XPIP xinp testbuf inp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  ; 26 kohm um, gate 350 ohm at ss_cold
XNIN xinn testb inn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  ; as XNIP
XPIN xinn testbuf inn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  ; as XPIP
XNTP xinp testbuf test_inp vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  ; same as the normal path
XPTP xinp testb test_inp vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  ; as XPIP
XNTN xinn testbuf test_inn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32  ; as XNIP
XPTN xinn testb test_inn vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  ; as XPIP

* OUTPUT GATES
* At 0.81 V on a 1.62 V supply the NMOS is the stronger half. An output driven to 0.9 V leaves
* it near off at ss_cold, so the PMOS is sized to carry that level alone.
XNOP outp en test_outp vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38  ; 18 kohm um at 0.81 V, ss_cold
XPOP outp enb test_outp vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5  ; carries 0.9 V at ss_cold, where the NMOS is near off
XNON outn en test_outn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.35 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38  ; as XNOP
XPON outn enb test_outn vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=48 ad=34.8 as=36.25 pd=253.92 ps=264.5  ; as XPOP
.ends
