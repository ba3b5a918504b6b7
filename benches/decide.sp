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

* kept vectors
.save v(clk) v(up) v(upb) v(vref) v(vfb) i(vsup) v(tk) v(vsup) v(xdut.seta) v(xdut.setb)

* trim code zero
@trim_lines@

.control
* search range
* Vectors are made here, before any analysis, so that they live in the const plot and survive destroy all.
let full = 4096
let unit = 0.1/full
let lo = -512
let hi = 512
let stride = 1024
let lofound = 0
let hifound = 0
let undecided = 0
let t = 0
let s = 0
let u = 0
let mid = 0
let open = 1
let half = 0
let high = 0
let low = 0
set wr_singlescale
set wr_vecnames

* end of a decision
* A decision ends once UP and UPB have passed three quarters and a quarter of the supply the same way
* with the StrongARM's own set line high. The reset before the alternating decisions clears these stops.
op
let half = 0.5*v(vsup)
let high = 0.75*v(vsup)
let low = 0.25*v(vsup)
destroy all
stop when v(up) > $&high when v(upb) < $&low when v(xdut.seta) > $&half
stop when v(upb) > $&high when v(up) < $&low when v(xdut.setb) > $&half

* threshold search
* The search halves a bracket of plus and minus 512 units and takes an end as found only once a decision
* has confirmed it. An end that fails moves out twice as far each time.
while open
  let mid = floor((lo + hi)/2)
  if hi - lo <= 1
    let mid = lo
    if lofound
      let mid = hi
    end
  end

  * one decision, until it ends or the CLK high phase is nearly over
  let vv = 0.8 + mid*unit
  alter vfbs dc=$&vv
  tran 10p 50n 0 10p
  let n = length(time)
  let u = v(up)[n-1] - v(upb)[n-1]
  let t = v(tk)[0]
  let s = v(vsup)[0]
  if abs(u) < 0.5*s
    let undecided = undecided + 1
  end

  * bracket update
  if u > 0
    if mid = hi
      let stride = 2*stride
      let hi = mid + stride
      let hifound = 0
      if hi >= full
        let hi = full
        let hifound = 1
      end
    end
    let lo = mid
    let lofound = 1
  else
    if mid = lo
      let stride = 2*stride
      let lo = mid - stride
      let lofound = 0
      if lo <= -full
        let lo = -full
        let lofound = 1
      end
    end
    let hi = mid
    let hifound = 1
  end
  if hi - lo = 1
    if lofound & hifound
      let open = 0
    end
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
