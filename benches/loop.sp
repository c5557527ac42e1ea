olobias-trim master loop gain
* ============================================================================
* loop.sp  gain of the master's self-biased loop at its operating point
* ============================================================================
* A second master is opened at nbias. Its MN2 gate is driven at the closed
* loop's nbias, and the gain is what returns to its own nbias.

.include ../cells/olobias_trim.sp
.include harness.sp

* ----------------------------------------------------------------------------
* Circuit under test
* ----------------------------------------------------------------------------
xdut vdd 0 iout0 iout1 iout2 iout3 sel0 sel1 sel2 sel3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ copy_en sa_clk cmp olobias_trim

* The harness follows the IP, so the IP's mismatch draws come first.
.include held.sp

vvdd   vdd   0 {vdd}
vout0  iout0 0 0.6
vout1  iout1 0 0.6
vout2  iout2 0 0.6
vout3  iout3 0 0.6
ccmp   cmp   0 5f

* ----------------------------------------------------------------------------
* Opened master with its own cascode bias
* ----------------------------------------------------------------------------
xopen   vdd 0 pbias_open nbias_open gate pcasc_open master_core
xbias   vdd 0 pbias_open nbias_open vdd pcasc_open ncasc_open cascode_bias
vgate   gate 0 dc 0.45 ac 1

.control
op
let closed = v(xdut.nbias)
alter vgate dc = closed
ac lin 1 10 10
let gain_db = 20*log10(abs(v(nbias_open)))
print op1.closed v(nbias_open)
print gain_db
.endc
.end
