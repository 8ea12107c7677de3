* dcl_bias: bias for the comparators and the OTA tail.
* ibias (2 uA into the pin, from the chip's bias generator) runs into an NMOS diode: nb.
* One NMOS leg copies it into a PMOS diode: pb. Both diodes are the unit devices that the blocks
* mirror: a sink of k x 2 uA is nfet W=4k L=2, a source of k x 2 uA is pfet W=8k L=2.
* Supply current 2 uA (the copied leg); the pin current is the chip's.
.subckt dcl_bias vdd vss ibias nb pb
* The pin reaches the diode through one string-unit resistor (3.3 kohm, 7 mV at 2 uA): it keeps
* the pin's routing off nb and, with the copies' gate capacitance, filters noise on nb.
XRIN ibias nb vss sky130_fd_pr__res_high_po_1p41 l=13.25
* NMOS reference diode: W/L 4/2 at 2 uA (1 uA/sq) keeps VGS near 0.65 to 0.70 V over corners,
* L = 2 for matching and output resistance in the copies.
XMN0 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* copy of 2 uA for the PMOS diode: same W/L as the reference, 1:1
XMN1 pb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
* PMOS diode: W/L 8/2 at 2 uA (0.5 uA/sq); VSG 1.22 V at -40 C leaves 0.4 V for the
* NMOS copy above at 1.62 V. L = 2 to match the PMOS copies in the OTA and cmp_lo.
XMP0 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends dcl_bias
