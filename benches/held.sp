* ============================================================================
* held.sp  static sequencer levels through the harness buffers
* ============================================================================
* Included by the decks that hold codes. word0 to word3 are the branch codes.
* Every other sequencer output sits at its idle level after calibration,
* unless a deck sets selected (one bit a branch) and copy to hold the
* calibration's operating point.

.param word0    = 15
.param word1    = 15
.param word2    = 15
.param word3    = 15
.param selected = 0
.param copy     = 0

* ----------------------------------------------------------------------------
* Code bits
* ----------------------------------------------------------------------------
vd_code0   d_code0   0 {vdd*(floor(word0/1)-2*floor(word0/2))}
vd_code1   d_code1   0 {vdd*(floor(word0/2)-2*floor(word0/4))}
vd_code2   d_code2   0 {vdd*(floor(word0/4)-2*floor(word0/8))}
vd_code3   d_code3   0 {vdd*(floor(word0/8)-2*floor(word0/16))}
vd_code4   d_code4   0 {vdd*(floor(word0/16)-2*floor(word0/32))}
vd_code5   d_code5   0 {vdd*(floor(word1/1)-2*floor(word1/2))}
vd_code6   d_code6   0 {vdd*(floor(word1/2)-2*floor(word1/4))}
vd_code7   d_code7   0 {vdd*(floor(word1/4)-2*floor(word1/8))}
vd_code8   d_code8   0 {vdd*(floor(word1/8)-2*floor(word1/16))}
vd_code9   d_code9   0 {vdd*(floor(word1/16)-2*floor(word1/32))}
vd_code10  d_code10  0 {vdd*(floor(word2/1)-2*floor(word2/2))}
vd_code11  d_code11  0 {vdd*(floor(word2/2)-2*floor(word2/4))}
vd_code12  d_code12  0 {vdd*(floor(word2/4)-2*floor(word2/8))}
vd_code13  d_code13  0 {vdd*(floor(word2/8)-2*floor(word2/16))}
vd_code14  d_code14  0 {vdd*(floor(word2/16)-2*floor(word2/32))}
vd_code15  d_code15  0 {vdd*(floor(word3/1)-2*floor(word3/2))}
vd_code16  d_code16  0 {vdd*(floor(word3/2)-2*floor(word3/4))}
vd_code17  d_code17  0 {vdd*(floor(word3/4)-2*floor(word3/8))}
vd_code18  d_code18  0 {vdd*(floor(word3/8)-2*floor(word3/16))}
vd_code19  d_code19  0 {vdd*(floor(word3/16)-2*floor(word3/32))}

* ----------------------------------------------------------------------------
* Idle controls
* ----------------------------------------------------------------------------
vd_sel0     d_sel0     0 {vdd*(floor(selected/1)-2*floor(selected/2))}
vd_sel1     d_sel1     0 {vdd*(floor(selected/2)-2*floor(selected/4))}
vd_sel2     d_sel2     0 {vdd*(floor(selected/4)-2*floor(selected/8))}
vd_sel3     d_sel3     0 {vdd*(floor(selected/8)-2*floor(selected/16))}
vd_copy_en  d_copy_en  0 {vdd*copy}
vd_sa_clk   d_sa_clk   0 0
vd_done     d_done     0 0

* ----------------------------------------------------------------------------
* Harness
* ----------------------------------------------------------------------------
vvdh vdd_h 0 {vdd}
xharness vdd_h 0
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_code10 d_code11 d_code12 d_code13 d_code14 d_code15 d_code16 d_code17 d_code18 d_code19
+ d_sel0 d_sel1 d_sel2 d_sel3 d_copy_en d_sa_clk d_done
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ sel0 sel1 sel2 sel3 copy_en sa_clk done harness_cells
