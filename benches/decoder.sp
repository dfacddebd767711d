* suwa-vref decoder: the trim decoder of the test logic on transistors
* ----------------------------------------------------------------------
* decoder.sp    Thermometer lines at all 32 trim codes
* ----------------------------------------------------------------------
* The test logic alone, held in reset with test_clk and test_data low
* and fast_settle low. The trim pins, each through 1 kOhm with 1 ns
* edges, count through the 32 codes, one every 2 us: code c holds from
* 2c to 2c+2 us. At 2c+1.9 us every thermometer line k is read, and it
* must be high (above half the supply) exactly when c > k. errors counts
* every line that reads wrong, over the 32 codes; settle_bad counts the
* codes at which settle or test_mode_n leaves normal mode.

* klu: about 40 % faster than the default sparse solver on the extracted
* core, same figures within the tolerances (design notes, note 37)
.option gmin=1e-15 method=gear klu

* ---------------------------------------------------------------------
* Supply, pins and circuit
* ---------------------------------------------------------------------
vsup  vdd 0 {vdd}
* bit b of the code toggles every 2^(b+1) us
vt0   t0s 0 pulse(0 {vdd} 2u 1n 1n 1.999u 4u)
vt1   t1s 0 pulse(0 {vdd} 4u 1n 1n 3.999u 8u)
vt2   t2s 0 pulse(0 {vdd} 8u 1n 1n 7.999u 16u)
vt3   t3s 0 pulse(0 {vdd} 16u 1n 1n 15.999u 32u)
vt4   t4s 0 pulse(0 {vdd} 32u 1n 1n 31.999u 64u)
rt0   t0s trim0 1k
rt1   t1s trim1 1k
rt2   t2s trim2 1k
rt3   t3s trim3 1k
rt4   t4s trim4 1k
rrst  rst_n 0 1k
rclk  test_clk 0 1k
rdat  test_data 0 1k
rfs   fast_settle 0 1k
xlogic vdd 0 rst_n test_clk test_data fast_settle trim0 trim1 trim2 trim3 trim4
+ test_mode test_mode_n sel_raw sel_ptat sel_ctat settle settle_n therm0
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19
+ therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28
+ therm29 therm30 vref_logic
* each line drives one switch gate of the core: about 2 fF with wiring
ctherm0  therm0  0 2f
ctherm1  therm1  0 2f
ctherm2  therm2  0 2f
ctherm3  therm3  0 2f
ctherm4  therm4  0 2f
ctherm5  therm5  0 2f
ctherm6  therm6  0 2f
ctherm7  therm7  0 2f
ctherm8  therm8  0 2f
ctherm9  therm9  0 2f
ctherm10 therm10 0 2f
ctherm11 therm11 0 2f
ctherm12 therm12 0 2f
ctherm13 therm13 0 2f
ctherm14 therm14 0 2f
ctherm15 therm15 0 2f
ctherm16 therm16 0 2f
ctherm17 therm17 0 2f
ctherm18 therm18 0 2f
ctherm19 therm19 0 2f
ctherm20 therm20 0 2f
ctherm21 therm21 0 2f
ctherm22 therm22 0 2f
ctherm23 therm23 0 2f
ctherm24 therm24 0 2f
ctherm25 therm25 0 2f
ctherm26 therm26 0 2f
ctherm27 therm27 0 2f
ctherm28 therm28 0 2f
ctherm29 therm29 0 2f
ctherm30 therm30 0 2f

.control
set num_threads=1
tran 100n 64u
* a uniform 100 ns grid: the reading at 2c+1.9 us is point 20c+19
linearize
let half = v(vdd)[0]/2
let errors = 0
let settle_bad = 0
let c = 0
while c < 32
  let at = 20*c+19
  let k = 0
  while k < 31
    let vk = v(therm$&k)[at]
    if (c > k) <> (vk > half)
      let errors = errors + 1
      echo "wrong_line code $&c line $&k reads $&vk"
    end
    let k = k + 1
  end
  if v(settle)[at] > half or v(test_mode_n)[at] < half
    let settle_bad = settle_bad + 1
  end
  let c = c + 1
end
echo "errors = $&errors"
echo "settle_bad = $&settle_bad"
.endc
.end
