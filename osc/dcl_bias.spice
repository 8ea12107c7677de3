.subckt dcl_bias vdd vss ibias nb pb

* INPUT
XRIN ibias nb vss sky130_fd_pr__res_high_po_1p41 l=13.25 $ one string unit, 7 mV at 2 uA: keeps the pin's routing off nb and filters it

* NMOS REFERENCE
XMN0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1 uA/sq: VGS 0.65 to 0.70 V over corners; L 2 for matching
XMN1 pb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 1:1 copy into the PMOS diode

* PMOS REFERENCE
XMP0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 0.5 uA/sq: VSG 1.22 V at -40 C leaves MN1 0.4 V at 1.62 V
.ends dcl_bias
