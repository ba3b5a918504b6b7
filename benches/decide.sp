* comparator decision time, supply current and kickback
* template: python3 -m dldo_sizer.cmpbench decks fills the @fields@ from design/dldo.toml into build/benches
.option noinit
.param vdd=1.8
.param od=0

xdut clk vref vfb up upb @trim_nets@ vsup vss cmp
vsup vsup 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 50n 100n)
vref vref 0 pulse({0.8 - od} {0.8 + od} 75n 1n 1n 99n 200n)
btemp tk 0 v=temper

* feedback node with its load
vfbs vfbs 0 0.8
rfb vfbs vfb 1
cfb vfb 0 10p

* trim code zero
@trim_lines@

.control
* search range
let full = 4096
let unit = 0.1/full
set wr_singlescale
set wr_vecnames

* threshold search
let lo = -full
let hi = full
let undecided = 0
let t = 0
let s = 0
repeat 13
  let mid = floor((lo + hi)/2)
  let vv = 0.8 + mid*unit
  alter vfbs dc=$&vv
  tran 10p 5n 0 10p
  let n = length(time)
  let u = v(up)[n-1] - v(upb)[n-1]
  let t = v(tk)[0]
  let s = v(vsup)[0]

  * a decision this close to the threshold may still be resolving, so it gets the rest of the CLK high phase
  if abs(u) < 0.5*s
    destroy all
    tran 10p 50n 0 10p
    let n = length(time)
    let u = v(up)[n-1] - v(upb)[n-1]
  end
  if abs(u) < 0.5*s
    let undecided = undecided + 1
  end
  if u > 0
    let lo = mid
  else
    let hi = mid
  end
  destroy all
end
echo "range 0.1 $&full" > decide.dat
echo "search $&t $&s $&lo $&hi $&undecided" >> decide.dat

* alternating decisions
alterparam od=1m
reset
let vth = 0.8 + (lo + hi)/2*unit
alter vfbs dc=$&vth
tran 10p 505n 0 20p
wrdata decide_stiff.dat v(clk) v(up) v(upb) v(vref) v(vfb) i(vsup)
destroy all

* kickback on 10 pF
alter rfb r=1e9
tran 10p 505n 0 20p
wrdata decide_kick.dat v(clk) v(up) v(upb) v(vref) v(vfb) i(vsup)
echo "feed 1e9 10p" >> decide.dat
.endc
.end
