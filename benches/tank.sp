div2 tank bench
.include ip/div2.spice
.include fixture.sp

.param fin=4.88g emf=0 mode=1 ten=5n en_idle={vdd}
.param seed_step=50p seed_sigma=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tank impedance from the seed's 1 A of AC, en high, no input
* each mode at the product's code
foreach mode_value 1 0
  set mode_name = lp
  if $mode_value = 1
    set mode_name = wide
  end
  alterparam mode = $mode_value
  reset
  ac lin 2001 1.0g 4.0g
  let ztank = mag(v(xdut.tankp) - v(xdut.tankn))
  wrdata tank_{$mode_name}.txt ztank
end

* every code in wide mode, written as tank_code<tune1><tune0>.txt
alterparam mode = 1
foreach bit1 0 1
  foreach bit0 0 1
    alterparam code1 = $bit1
    alterparam code0 = $bit0
    reset
    ac lin 2001 1.0g 4.0g
    let ztank = mag(v(xdut.tankp) - v(xdut.tankn))
    wrdata tank_code{$bit1}{$bit0}.txt ztank
  end
end
.endc
.end
