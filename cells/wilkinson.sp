.subckt wilkinson IN A B VSS
* IN, A and B are the coil taps: one 469 pH coil runs from IN to each output,
* outside the cell, and completes a C-L-C pi of 70.7 ohm at 24 GHz.
* The merged cap at IN is 150 fF, not twice 94 fF. With the full value the
* excess loss climbs toward 26 GHz and passes 1.5 dB with the wcs caps.
XCIN IN VSS cap_cmim w=9.95u l=9.95u  ; 150 fF
XCA A VSS cap_cmim w=7.86u l=7.86u    ; 94 fF, 1/(2 pi f 70.7 ohm)
XCB B VSS cap_cmim w=7.86u l=7.86u
XRISO A B VSS rppd w=4u l=1.27u b=0   ; 100 ohm, twice the port impedance
.ends wilkinson
