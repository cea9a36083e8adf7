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
Vdir dirsrc 0 0
Ven ensrc 0 {vdd}
Vph4 ph4src 0 0
Vph3 ph3src 0 0
Vph2 ph2src 0 0
Vph1 ph1src 0 0
Vph0 ph0src 0 0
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
Vpant srcant 0 dc 0 ac 1
Rpant srcant ant 50 noisy=0
Vpcom srccom 0 dc 0 ac 0
Rpcom srccom com 50 noisy=0
Rother1 other1 0 50 noisy=0
Rother2 other2 0 50 noisy=0
Rother3 other3 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RECEIVE, gain and noise; then TRANSMIT
* The lines change by alter, without a reset, so that each operating point
* starts from the last one.
op
let supply = v(VDD)
set supply = "$&supply"
foreach mode 0 1
  if $mode = 0
    set name = rx
    alter vdir dc = 0
    alter vpant acmag = 1
    alter vpcom acmag = 0
  else
    set name = tx
    alter vdir dc = $supply
    alter vpant acmag = 0
    alter vpcom acmag = 1
  end
  foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let state = $code
    let line4 = $supply*floor(state/16)
    let line3 = $supply*(floor(state/8) - 2*floor(state/16))
    let line2 = $supply*(floor(state/4) - 2*floor(state/8))
    let line1 = $supply*(floor(state/2) - 2*floor(state/4))
    let line0 = $supply*(state - 2*floor(state/2))
    alter vph4 dc = $&line4
    alter vph3 dc = $&line3
    alter vph2 dc = $&line2
    alter vph1 dc = $&line1
    alter vph0 dc = $&line0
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
