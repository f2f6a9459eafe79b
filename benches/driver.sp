* ------------------------------------------------------------------------------
* driver.sp: CLK to switch crossing, rails, feedthrough, park
* ------------------------------------------------------------------------------
.include $ROOT/cells/bcd_clkbuf.spice
.include $ROOT/cells/bcd_driver.spice
* bcd_clkbuf drives the CK of one MSB driver (wsw = 16, S fed by an ideal
* 125 uA sink, 200 ohm and 1 pF per output). The other 22 drivers' CK inputs
* are their charge-equivalent capacitance, 22 x 5.95 fF (measured at tt and
* ss_hot), plus 30 fF of estimated wiring: 160 fF. CAL = 0.
* Timeline (ns):
*   0..100   CLK 100 MHz (rising 2.5 + 10 k), D toggling at the falling edges
*   100..140 CLK held low, D still toggling: latch holds, gates static
*   140..170 CLK held high (transparent), D held
*   175..200 CLK running, D held: feedthrough of both CLK edges
*   200..230 EN = 0 from 202.5, CLK and D running: both gates low
VDD vdd 0 {vdd}
VCAL cal 0 0
VEN en 0 PWL(0 {vdd} 202.5n {vdd} 202.55n 0)
VCLK clk 0 PWL(0n 0 2.5n 0 2.55n {vdd} 7.5n {vdd} 7.55n 0 12.5n 0 12.55n {vdd} 17.5n {vdd} 17.55n 0
+ 22.5n 0 22.55n {vdd} 27.5n {vdd} 27.55n 0 32.5n 0 32.55n {vdd} 37.5n {vdd} 37.55n 0 42.5n 0 42.55n {vdd}
+ 47.5n {vdd} 47.55n 0 52.5n 0 52.55n {vdd} 57.5n {vdd} 57.55n 0 62.5n 0 62.55n {vdd} 67.5n {vdd} 67.55n 0
+ 72.5n 0 72.55n {vdd} 77.5n {vdd} 77.55n 0 82.5n 0 82.55n {vdd} 87.5n {vdd} 87.55n 0 92.5n 0 92.55n {vdd}
+ 97.5n {vdd} 97.55n 0 142.5n 0 142.55n {vdd} 177.5n {vdd} 177.55n 0 182.5n 0 182.55n {vdd} 187.5n {vdd}
+ 187.55n 0 192.5n 0 192.55n {vdd} 197.5n {vdd} 197.55n 0 202.5n 0 202.55n {vdd} 207.5n {vdd} 207.55n 0
+ 212.5n 0 212.55n {vdd} 217.5n {vdd} 217.55n 0 222.5n 0 222.55n {vdd} 227.5n {vdd} 227.55n 0)
VD d 0 PWL(0n 0 7.5n 0 7.55n {vdd} 17.5n {vdd} 17.55n 0 27.5n 0 27.55n {vdd} 37.5n {vdd} 37.55n 0
+ 47.5n 0 47.55n {vdd} 57.5n {vdd} 57.55n 0 67.5n 0 67.55n {vdd} 77.5n {vdd} 77.55n 0 87.5n 0 87.55n {vdd}
+ 97.5n {vdd} 97.55n 0 107.5n 0 107.55n {vdd} 117.5n {vdd} 117.55n 0 127.5n 0 127.55n {vdd} 207.5n {vdd}
+ 207.55n 0 217.5n 0 217.55n {vdd} 227.5n {vdd} 227.55n 0)
XB clk cal ck vdd 0 bcd_clkbuf
CCK ck 0 160f
X0 d cal en ck s outp outn vdd 0 bcd_driver wsw=16
IS s 0 125u
RP vdd outp 200
RN vdd outn 200
CP outp 0 1p
CN outn 0 1p
.save v(vdd) v(clk) v(ck) v(s) v(outp) v(outn) v(x0.gp) v(x0.gn)
.control
set num_threads=1
tran 2p 230n
* uniform 2 ps grid: index = t / 2 ps
linearize
let dt = 2e-12
let vdd0 = v(vdd)[0]
let vh = vdd0/2
let dg = v(x0.gp) - v(x0.gn)
* rising CLK edges 12.5 .. 92.5 ns (vdd/2 at +25 ps): the time dg keeps its
* sign is the CLK to crossing delay; the gate level there is the crossing
let tcw = 0
let vcw = vdd0
foreach k 1 2 3 4 5 6 7 8 9
  let i0 = nint((2.525e-9 + $k*10e-9)/dt)
  let w = dg[i0, i0 + 1500]
  if $k % 2 = 1
    let old = w lt 0
  else
    let old = w gt 0
  end
  let n = mean(old)*length(old)
  let tc = n*dt
  let vc = v(x0.gp)[i0 + n]
  if tc > tcw
    let tcw = tc
  end
  if vc < vcw
    let vcw = vc
  end
end
let tcross_ns = 1e9*tcw
let vcross_v = vcw
let vcross_frac = vcw/vdd0
echo "tcross_ns = $&tcross_ns"
echo "vcross_v = $&vcross_v"
echo "vcross_frac = $&vcross_frac"
* lowest S voltage while switching (both switches off would collapse it)
let vs_min_v = vecmin(v(s)[5000, 50000])
echo "vs_min_v = $&vs_min_v"
* static: CK held low (101..140 ns, D toggling) and high (150..170 ns): each
* switch gate stays within 50 mV of one rail over the whole window
let rails_ok = 1
foreach g x0.gp x0.gn
  foreach win 1 2
    if $win = 1
      let w = v($g)[50500, 70000]
    else
      let w = v($g)[75000, 85000]
    end
    if vecmax(w) > 0.05
      if vecmin(w) < vdd0 - 0.05
        let rails_ok = 0
      end
    end
  end
end
echo "rails_ok = $&rails_ok"
* feedthrough of both CLK edges with D held (176..200 ns): peak-to-peak of
* the differential output, in LSB of 0.78 mV (1.953 uA at 200 ohm)
let vo = v(outp) - v(outn)
let ft = vecmax(vo[88000, 100000]) - vecmin(vo[88000, 100000])
let ft_uv = 1e6*ft
let ft_lsb = ft/(200*1.953e-6)
echo "ft_uv = $&ft_uv"
echo "ft_lsb = $&ft_lsb"
* EN = 0 (204..230 ns): both gates low
let en0_gate_max_v = max(vecmax(v(x0.gp)[102000, 115000]), vecmax(v(x0.gn)[102000, 115000]))
let en0_low = 0
if en0_gate_max_v < 0.05
  let en0_low = 1
end
echo "en0_gate_max_v = $&en0_gate_max_v"
echo "en0_low = $&en0_low"
.endc
.end
