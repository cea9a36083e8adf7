Known phase states: matched lines and pads
* State k is a matched line whose delay is k steps of 11.25 degrees at 24 GHz,
* behind a 1 dB T pad. State 5 lags 3 degrees more than its ideal, and state
* 20 has a 2 dB pad.
.param e1=1 e2=0 td=0 r1=2.8750 r2=433.3
Vpin srcin 0 dc 0 ac {e1}
Rpin srcin in 50
Vpout srcout 0 dc 0 ac {e2}
Rpout srcout out 50
T1 in 0 mid 0 z0=50 td={td}
Ra mid pad {r1}
Rb pad out {r1}
Rc pad 0 {r2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let degrees = $code*11.25
  if $code = 5
    let degrees = degrees + 3
  end
  let delay = degrees/360/24e9
  alterparam td = $&delay
  if $code = 20
    alterparam r1 = 5.7313
    alterparam r2 = 215.24
  else
    alterparam r1 = 2.8750
    alterparam r2 = 433.3
  end
  alterparam e1 = 1
  alterparam e2 = 0
  reset
  ac lin 17 22e9 26e9
  wrdata phase_in_{$code}.txt v(in) i(vpin) v(out) i(vpout)
  alterparam e1 = 0
  alterparam e2 = 1
  reset
  ac lin 17 22e9 26e9
  wrdata phase_out_{$code}.txt v(in) i(vpin) v(out) i(vpout)
end
.endc
.end
