* comparator threshold, production trim and trim range
* template: python3 -m dldo_sizer.cmpbench decks fills the @fields@ from design/dldo.toml into build/benches
.option noinit
.param vdd=1.8
.param code=0 vs={vdd}
.param mag={abs(code)}

xdut clk vref vfb up upb @trim_nets@ vsup vss cmp
vsup vsup 0 {vs}
vss vss 0 0
vref vref 0 0.8
vfb vfb 0 0.8
vclk clk 0 pulse(0 {vs} 0.5n 0.1n 0.1n 49.8n 100n)
btemp tk 0 v=temper

* trim code lines
@trim_lines@

.control
* search range
let full = @search_full@
let unit = @search_span@/full

* corner conditions
* Vectors are made here, before any analysis, so that they live in the const plot and survive destroy all.
let tcorner = 0
let vcorner = 0
op
let tcorner = v(tk)
let vcorner = v(vsup)
echo "corner $&tcorner $&vcorner" > offset.dat
echo "range @search_span@ $&full" >> offset.dat
echo "trim @trim_bits@ @full_code@" >> offset.dat
destroy all

* nominal conditions
let tnow = 27
alterparam vs=1.8

* trim plan
let fullcode = @full_code@
let fs = fullcode
let c = 0
let best = 0
let bestabs = 1e9
let step = 0
while step < 9

  * code of this step
  let code = 0
  if step = 1
    let code = fs
  end
  if step >= 2
    if step <= 4
      let code = c + step - 3
    end
  end
  if step = 7
    let code = best
  end
  * full scale at the corner, with the sign that the trim used
  if step = 8
    let code = fs
  end
  if code > fullcode
    let code = fullcode
  end
  if code < -fullcode
    let code = -fullcode
  end

  * corner conditions
  if step = 6
    let tnow = tcorner
    alterparam vs=$&vcorner
  end
  * reset brings back the corner's .temp, so the temperature is set again after it
  alterparam code=$&code
  reset
  option temp=$&tnow

  * threshold search
  let lo = -full
  let hi = full
  let undecided = 0
  let t = 0
  let s = 0
  repeat @search_steps@
    let mid = floor((lo + hi)/2)
    let vv = 0.8 + mid*unit
    alter vfb dc=$&vv
    * a 20 ps step already moves the threshold by one search unit, so the step is held at 10 ps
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
      let s = v(vsup)[0]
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
  echo "search $&step $&code $&t $&s $&lo $&hi $&undecided" >> offset.dat
  let th = (lo + hi)/2

  * trim code
  if step = 0
    let th0 = th
    if th0 < 0
      let fs = -fullcode
    end
  end
  if step = 1
    let gain = (th0 - th)/fs
    if gain > 0
      let c = floor(abs(th0)/gain + 0.5)
      if c > fullcode
        let c = fullcode
      end
      if th0 < 0
        let c = -c
      end
    end
    echo "code $&c" >> offset.dat
  end
  if step >= 2
    if step <= 4
      if abs(th) < bestabs
        let best = code
        let bestabs = abs(th)
      end
    end
  end
  if step = 4
    echo "best $&best" >> offset.dat
  end

  let step = step + 1
end
.endc
.end
