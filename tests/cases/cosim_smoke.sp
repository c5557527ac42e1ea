olobias-trim sequencer cosimulation smoke test
* ============================================================================
* cosim_smoke.sp  sequencer through d_cosim and the kit inverters
* ============================================================================

* harness.sp is a copy of benches/harness.sp with $ROOT replaced by the
* project root, placed beside this deck before the run.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include harness.sp

.option noinit
.param vdd    = 1.8
.param period = {1/32768}
.temp 27

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
vdd     vdd     0   {vdd}
vclk    clk_src 0   pwl(0 0 {period/2-10n} 0 {period/2} {vdd} {period-10n} {vdd} {period} 0) r=0
rclk    clk_src clk 1k
vrst    rst_n   0   pwl(0 0 244u 0 244.01u {vdd})

xh vdd 0 clk rst_n cmp
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ sel0 sel1 sel2 sel3 copy_en sa_clk done
+ harness_cosim

* ----------------------------------------------------------------------------
* Stand-in comparator
* ----------------------------------------------------------------------------
* The selected branch reads as high when its code is above 12, so every
* search must end at 12. The result is tracked while sa_clk is high and held
* on chold while it is low, as the StrongARM latch and its SR stage would.
bcode0  word0 0 v = (v(code0)>{vdd/2}) + 2*(v(code1)>{vdd/2}) + 4*(v(code2)>{vdd/2})
+                 + 8*(v(code3)>{vdd/2}) + 16*(v(code4)>{vdd/2})
bcode1  word1 0 v = (v(code5)>{vdd/2}) + 2*(v(code6)>{vdd/2}) + 4*(v(code7)>{vdd/2})
+                 + 8*(v(code8)>{vdd/2}) + 16*(v(code9)>{vdd/2})
bcode2  word2 0 v = (v(code10)>{vdd/2}) + 2*(v(code11)>{vdd/2}) + 4*(v(code12)>{vdd/2})
+                 + 8*(v(code13)>{vdd/2}) + 16*(v(code14)>{vdd/2})
bcode3  word3 0 v = (v(code15)>{vdd/2}) + 2*(v(code16)>{vdd/2}) + 4*(v(code17)>{vdd/2})
+                 + 8*(v(code18)>{vdd/2}) + 16*(v(code19)>{vdd/2})
bsel    word  0 v = (v(sel0)>{vdd/2})*v(word0) + (v(sel1)>{vdd/2})*v(word1)
+                 + (v(sel2)>{vdd/2})*v(word2) + (v(sel3)>{vdd/2})*v(word3)
bdecide want  0 v = {vdd}*(v(word)>12.5)
btrack  0     cmp i = (v(sa_clk)>{vdd/2})*(v(want)-v(cmp))/100k
chold   cmp   0 1p
rhold   cmp   0 1T
.ic v(cmp)=0

* ----------------------------------------------------------------------------
* Run and report
* ----------------------------------------------------------------------------
* done_cycles counts the rising clk edges after the first one that sees
* rst_n high, up to the one that raises done. The sequencer gives 26, and
* the deck exits with status 1 on any other count or on a code other than 12.
.control
set num_threads=1
save clk rst_n cmp sa_clk done code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
tran 100n 1.2m

* 0.9 V is half of the 1.8 V supply of this deck
let half = 0.9
let failures = 0

* Preset so that a failed measurement leaves a value that cannot pass
let t_first = 1
let t_done = -1
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_first when v(clk)=0.9 rise=1 td=$&t_release
meas tran t_done when v(done)=0.9 rise=1

let last = length(time) - 1
let before = v(clk)[0,last-1]
let after = v(clk)[1,last]
let stamp = time[0,last-1]
let edges = (before lt half) and (after ge half) and (stamp gt t_first) and (stamp le t_done)
let done_cycles = mean(edges) * length(edges)
echo "done_cycles = $&done_cycles"
if done_cycles <> 26
  let failures = failures + 1
end

let branch = 0
let bit = 0
let weight = 1
let word = 0
repeat 20
  let bits = v(code$&bit)[last] gt half
  let word = word + weight * bits
  let bit = bit + 1
  let weight = weight * 2
  if weight > 16
    echo "branch $&branch code = $&word"
    if word <> 12
      let failures = failures + 1
    end
    let branch = branch + 1
    let weight = 1
    let word = 0
  end
end

if failures > 0
  echo "cosim_smoke: FAIL"
  quit 1
end
echo "cosim_smoke: pass"
quit 0
.endc

.end
