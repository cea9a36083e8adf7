Element in place, ANT to COM through the macro, its shifter and the combiner
.include ../cells/element.sp
.include ../cells/combiner.sp
.include reference.inc

* SUPPLY AND REFERENCE
Vdd VDD 0 {vdd}
Vrefsup refsup 0 {vdd}
Iref refsup IREF {iref}
Rrefout refsup IREF 100k

* CONTROL LINES
* Trim code 13, EN high, direction and phase state set by the control section
.param dir=0 ph4=0 ph3=0 ph2=0 ph1=0 ph0=0
Vdir dirsrc 0 {dir*vdd}
Ven ensrc 0 {vdd}
Vph4 ph4src 0 {ph4*vdd}
Vph3 ph3src 0 {ph3*vdd}
Vph2 ph2src 0 {ph2*vdd}
Vph1 ph1src 0 {ph1*vdd}
Vph0 ph0src 0 {ph0*vdd}
Vtrim4 t4src 0 0
Vtrim3 t3src 0 {vdd}
Vtrim2 t2src 0 {vdd}
Vtrim1 t1src 0 0
Vtrim0 t0src 0 {vdd}
Rdir dirsrc DIR 1k
Ren ensrc EN 1k
Rph4 ph4src PH4 1k
Rph3 ph3src PH3 1k
Rph2 ph2src PH2 1k
Rph1 ph1src PH1 1k
Rph0 ph0src PH0 1k
Rtrim4 t4src TRIM4 1k
Rtrim3 t3src TRIM3 1k
Rtrim2 t2src TRIM2 1k
Rtrim1 t1src TRIM1 1k
Rtrim0 t0src TRIM0 1k

* ELEMENT AND COMBINER
Xelement ant p DIR EN PH4 PH3 PH2 PH1 PH0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IREF VDD 0 element
Xcombiner com p other1 other2 other3 0 combiner

* PORTS
* The other combiner inputs stand for the other elements. Their noise is
* uncorrelated with this element's, so they and both ports are noiseless and
* the reduction adds the source's noise at 290 K.
.param e1=1 e2=0
Vpant srcant 0 dc 0 ac {e1}
Rpant srcant ant 50 noisy=0
Vpcom srccom 0 dc 0 ac {e2}
Rpcom srccom com 50 noisy=0
Rother1 other1 0 50 noisy=0
Rother2 other2 0 50 noisy=0
Rother3 other3 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) i(vpant) v(com) i(vpcom)

* RECEIVE, gain and noise; then TRANSMIT
foreach mode 0 1
  alterparam dir = $mode
  if $mode = 0
    set name = rx
    alterparam e1 = 1
    alterparam e2 = 0
  else
    set name = tx
    alterparam e1 = 0
    alterparam e2 = 1
  end
  foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let state = $code
    let bit4 = floor(state/16)
    let bit3 = floor(state/8) - 2*floor(state/16)
    let bit2 = floor(state/4) - 2*floor(state/8)
    let bit1 = floor(state/2) - 2*floor(state/4)
    let bit0 = state - 2*floor(state/2)
    alterparam ph4 = $&bit4
    alterparam ph3 = $&bit3
    alterparam ph2 = $&bit2
    alterparam ph1 = $&bit1
    alterparam ph0 = $&bit0
    reset
    ac lin 5 22e9 26e9
    wrdata element_{$name}_{$code}.txt v(ant) i(vpant) v(com) i(vpcom)
    if $mode = 0
      noise v(com) vpant lin 3 23e9 25e9
      setplot noise1
      wrdata noise_{$code}.txt inoise_spectrum onoise_spectrum
      setplot const
      destroy all
    end
  end
end
.endc
.end
