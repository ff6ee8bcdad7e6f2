mode decoder through all 16 input combinations, with four trim codes
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../circuits/tgate.sp
.include ../circuits/decoder.sp

* SUPPLY
Vdd vdd 0 PWL(0 0 10n {vdd})
Vss vss 0 0

* INPUTS
* Binary count with mode0 as the lowest bit and en as the highest, one step every 50 ns.
Vmode0 mode0_src 0 PWL(0 0 50n 0 51n {vdd} 100n {vdd} 101n 0 150n 0 151n {vdd} 200n {vdd} 201n 0
+ 250n 0 251n {vdd} 300n {vdd} 301n 0 350n 0 351n {vdd} 400n {vdd} 401n 0 450n 0 451n {vdd}
+ 500n {vdd} 501n 0 550n 0 551n {vdd} 600n {vdd} 601n 0 650n 0 651n {vdd} 700n {vdd} 701n 0
+ 750n 0 751n {vdd})
Vmode1 mode1_src 0 PWL(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0
+ 500n 0 501n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd})
Vrange range_src 0 PWL(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0 600n 0 601n {vdd})
Ven en_src 0 PWL(0 0 400n 0 401n {vdd})
Xbuf_mode0 mode0 mode0_src vdd vss sg13g2_buf_1
Xbuf_mode1 mode1 mode1_src vdd vss sg13g2_buf_1
Xbuf_range range range_src vdd vss sg13g2_buf_1
Xbuf_en en en_src vdd vss sg13g2_buf_1

* TRIM WORD
* The code steps through 21, 42, 49 and 7, two steps each, once with en low and once with it high.
* Over the four codes each bit is at 0 and at 1, and no two bits follow the same pattern.
Vtrim5 trim5_src 0 PWL(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0 500n 0 501n {vdd} 700n {vdd} 701n 0)
Vtrim4 trim4_src 0 PWL(0 {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd} 300n {vdd} 301n 0 400n 0 401n {vdd}
+ 500n {vdd} 501n 0 600n 0 601n {vdd} 700n {vdd} 701n 0)
Vtrim3 trim3_src 0 PWL(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 500n 0 501n {vdd} 600n {vdd} 601n 0)
Vtrim2 trim2_src 0 PWL(0 {vdd} 100n {vdd} 101n 0 300n 0 301n {vdd} 500n {vdd} 501n 0 700n 0 701n {vdd})
Vtrim1 trim1_src 0 PWL(0 0 100n 0 101n {vdd} 200n {vdd} 201n 0 300n 0 301n {vdd} 400n {vdd} 401n 0
+ 500n 0 501n {vdd} 600n {vdd} 601n 0 700n 0 701n {vdd})
Vtrim0 trim0_src 0 PWL(0 {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd} 500n {vdd} 501n 0 600n 0 601n {vdd})
Xbuf_trim5 trim5 trim5_src vdd vss sg13g2_buf_1
Xbuf_trim4 trim4 trim4_src vdd vss sg13g2_buf_1
Xbuf_trim3 trim3 trim3_src vdd vss sg13g2_buf_1
Xbuf_trim2 trim2 trim2_src vdd vss sg13g2_buf_1
Xbuf_trim1 trim1 trim1_src vdd vss sg13g2_buf_1
Xbuf_trim0 trim0 trim0_src vdd vss sg13g2_buf_1

Xdut mode0 mode1 range en trim5 trim4 trim3 trim2 trim1 trim0 sel1 sel1_n sel2 sel2_n sel3 sel3_n rng rng_n
+ t5 t4 t3 t2 t1 t0 t5_n t4_n t3_n t2_n t1_n t0_n vdd vss decoder

* STEERING GATES
Vin vin_src 0 {vcm}
Rin vin_src vin 1k
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 1k
Xvin1 vin x1 sel1 sel1_n vdd vss tgate
Xvcm1 vcm x1 sel1_n sel1 vdd vss tgate
Xvin2 vin x2 sel2 sel2_n vdd vss tgate
Xvcm2 vcm x2 sel2_n sel2 vdd vss tgate
Xvin3 vin x3 sel3 sel3_n vdd vss tgate
Xvcm3 vcm x3 sel3_n sel3 vdd vss tgate
Cx1 x1 vss 0.3p
Cx2 x2 vss 0.3p
Cx3 x3 vss 0.3p

* WIRING AND RANGE SWITCH LOADS
Csel1 sel1 vss 20f
Csel1_n sel1_n vss 20f
Csel2 sel2 vss 20f
Csel2_n sel2_n vss 20f
Csel3 sel3 vss 20f
Csel3_n sel3_n vss 20f
Crng rng vss 20f
Crng_n rng_n vss 20f

* TRIM LINE LOADS
* Each trim line reaches the gate keepers of both VDBAs, about 10 fF with its route.
Ct5 t5 vss 10f
Ct4 t4 vss 10f
Ct3 t3 vss 10f
Ct2 t2 vss 10f
Ct1 t1 vss 10f
Ct0 t0 vss 10f
Ct5_n t5_n vss 10f
Ct4_n t4_n vss 10f
Ct3_n t3_n vss 10f
Ct2_n t2_n vss 10f
Ct1_n t1_n vss 10f
Ct0_n t0_n vss 10f

.control
set num_threads=1
save v(vdd) v(sel1) v(sel1_n) v(sel2) v(sel2_n) v(sel3) v(sel3_n) v(rng) v(rng_n)
save v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(t5_n) v(t4_n) v(t3_n) v(t2_n) v(t1_n) v(t0_n)
tran 0.5n 800n

* SELECT EDGES
* Each select line carries about 0.37 pF of transmission-gate gates. Its last rise and fall are
* measured before linearize, on the simulator's own time points, and linearize starts a new plot,
* so the result is kept in a variable. The first rise of a complement line is the supply ramp,
* and the range lines switch only once, so neither is measured.
let edge_low = 0.1 * v(vdd)[length(v(vdd)) - 1]
let edge_high = 0.9 * v(vdd)[length(v(vdd)) - 1]
let edge = 0
foreach output sel1 sel1_n sel2 sel2_n sel3 sel3_n
  meas tran sel_rise_s trig v($output) val=$&edge_low rise=last targ v($output) val=$&edge_high rise=last
  meas tran sel_fall_s trig v($output) val=$&edge_high fall=last targ v($output) val=$&edge_low fall=last
  let edge = max(edge, max(sel_rise_s, sel_fall_s))
end
let edge_ns = edge * 1e9
set edge_ns = "$&edge_ns"
linearize

let last = length(v(vdd)) - 1
let supply = v(vdd)[last]
let high = 0.9 * supply
let low = 0.1 * supply
let failures = 0
let checks = 0
compose codes values 21 42 49 7

* CHECK EVERY STEP
* Each sample starts at mid-rail, so a sample that is not taken counts as a failure. An index
* past the end must be caught here, because ngspice clamps it to the last point with a warning.
let step = 0
while step < 16
  let mode0 = step % 2
  let mode1 = floor(step / 2) % 2
  let range = floor(step / 4) % 2
  let en = floor(step / 8) % 2
  let expect_sel1 = en * mode0
  let expect_sel2 = en * (1 - mode0) * (1 - mode1)
  let expect_sel3 = en * mode1
  let expect_rng = en * range
  let expect_sel1_n = 1 - expect_sel1
  let expect_sel2_n = 1 - expect_sel2
  let expect_sel3_n = 1 - expect_sel3
  let expect_rng_n = 1 - expect_rng
  * Muted, the trim lines hold the default code 32.
  let code = codes[floor(step / 2) % 4]
  let expect_t5 = en * (floor(code / 32) % 2) + (1 - en)
  let expect_t4 = en * (floor(code / 16) % 2)
  let expect_t3 = en * (floor(code / 8) % 2)
  let expect_t2 = en * (floor(code / 4) % 2)
  let expect_t1 = en * (floor(code / 2) % 2)
  let expect_t0 = en * (code % 2)
  let expect_t5_n = 1 - expect_t5
  let expect_t4_n = 1 - expect_t4
  let expect_t3_n = 1 - expect_t3
  let expect_t2_n = 1 - expect_t2
  let expect_t1_n = 1 - expect_t1
  let expect_t0_n = 1 - expect_t0
  let index = (50n * step + 48n) / 0.5n
  foreach output sel1 sel1_n sel2 sel2_n sel3 sel3_n rng rng_n t5 t4 t3 t2 t1 t0 t5_n t4_n t3_n t2_n t1_n t0_n
    let level = supply / 2
    if index <= last
      let level = v($output)[index]
    end
    let expected = expect_$output
    let checks = checks + 1
    if expected > 0.5
      if level < high
        let failures = failures + 1
      end
    else
      if level > low
        let failures = failures + 1
      end
    end
  end
  let step = step + 1
end

echo failures = $&failures
echo checks = $&checks
echo edge_ns = $edge_ns
.endc
.end
