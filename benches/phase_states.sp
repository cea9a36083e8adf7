Phase shifter S-parameters in all 32 states, 22 to 26 GHz
.include ../cells/phase_shifter.sp

* SUPPLY AND CONTROL
.param ph4=0 ph3=0 ph2=0 ph1=0 ph0=0 en=1
Vdd VDD 0 {vdd}
Ven ensrc 0 {en*vdd}
Ren ensrc EN 1k
Vph4 ph4src 0 {ph4*vdd}
Vph3 ph3src 0 {ph3*vdd}
Vph2 ph2src 0 {ph2*vdd}
Vph1 ph1src 0 {ph1*vdd}
Vph0 ph0src 0 {ph0*vdd}
Rph4 ph4src PH4 1k
Rph3 ph3src PH3 1k
Rph2 ph2src PH2 1k
Rph1 ph1src PH1 1k
Rph0 ph0src PH0 1k

Xdut in out PH4 PH3 PH2 PH1 PH0 EN VDD 0 phase_shifter

* PORTS
.param e1=1 e2=0
Vpin srcin 0 dc 0 ac {e1}
Rpin srcin in 50
Vpout srcout 0 dc 0 ac {e2}
Rpout srcout out 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) i(vpin) v(out) i(vpout) i(vdd)

let state = 0
while state < 32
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
  if state < 10
    set tag = "0$&state"
  else
    set tag = "$&state"
  end

  alterparam e1 = 1
  alterparam e2 = 0
  reset
  ac lin 17 22e9 26e9
  wrdata phase_in_{$tag}.txt v(in) i(vpin) v(out) i(vpout)

  alterparam e1 = 0
  alterparam e2 = 1
  reset
  ac lin 17 22e9 26e9
  wrdata phase_out_{$tag}.txt v(in) i(vpin) v(out) i(vpout)

* SUPPLY CURRENT, fewest and most switches on
  if state = 0
    op
    let supply_state0_ua = -i(vdd)*1e6
    print supply_state0_ua
  end
  if state = 31
    op
    let supply_state31_ua = -i(vdd)*1e6
    print supply_state31_ua
    alterparam en = 0
    reset
    op
    let standby_ua = -i(vdd)*1e6
    print standby_ua
    alterparam en = 1
  end

  let state = state + 1
end
.endc
.end
