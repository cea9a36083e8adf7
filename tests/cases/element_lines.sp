Known element states: matched lines and pads at 290 K
* State k is a matched line k steps of 11.25 degrees long at 24 GHz behind a
* matched T pad. The pad is 10 dB, so the gain is -10 + 6.02 dB and the noise
* figure 10 dB. State 5 lags 3 degrees more than its ideal in both modes. In
* receive state 12 has a 12 dB pad, in transmit state 27 a 13 dB pad.
.temp 16.85
.param e1=1 e2=0 td=0 r1=25.975 r2=35.136
Vpant srcant 0 dc 0 ac {e1}
Rpant srcant ant 50 noisy=0
Vpcom srccom 0 dc 0 ac {e2}
Rpcom srccom com 50 noisy=0
T1 ant 0 mid 0 z0=50 td={td}
Ra mid pad {r1}
Rb pad com {r1}
Rc pad 0 {r2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach mode 0 1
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
    let degrees = $code*11.25
    if $code = 5
      let degrees = degrees + 3
    end
    let delay = degrees/360/24e9
    alterparam td = $&delay
    alterparam r1 = 25.975
    alterparam r2 = 35.136
    if $mode = 0 & $code = 12
      alterparam r1 = 29.924
      alterparam r2 = 26.810
    end
    if $mode = 1 & $code = 27
      alterparam r1 = 31.708
      alterparam r2 = 23.568
    end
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
