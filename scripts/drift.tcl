# ============================================================================
# drift.tcl  held-code spread at 0 and 70 C after a 27 C calibration
# ============================================================================

source [file join [file dirname [info script]] deck.tcl]

# held codes at 27 C must give the calibrated currents within this, %
set consistency_limit_pct 0.1

# ----------------------------------------------------------------------------
# Held-code deck
# ----------------------------------------------------------------------------
# Power-up with the codes held, then the outputs averaged once the master has
# settled. The IP comes first for its mismatch draws, and the codes follow
# held.sp's defaults, because the last .param wins.
proc held_deck {celsius words} {
    global folder
    set text [deck_head "olobias-trim held codes at $celsius C"]
    append text ".include [file join $folder harness.sp]\n"
    append text ".temp $celsius\n"
    append text ".param rtemp = [rtemp $celsius]\n"
    append text {
xdut vdd 0 iout0 iout1 iout2 iout3 sel0 sel1 sel2 sel3
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
+ copy_en sa_clk cmp olobias_trim
}
    append text ".include [file join $folder held.sp]\n"
    foreach branch {0 1 2 3} word $words {
        append text ".param word$branch = $word\n"
    }
    append text {
vvdd   vdd   0 pwl(0 0 10u {vdd})
vout0  iout0 0 pwl(0 0 10u 0.6)
vout1  iout1 0 pwl(0 0 10u 0.6)
vout2  iout2 0 pwl(0 0 10u 0.6)
vout3  iout3 0 pwl(0 0 10u 0.6)
ccmp   cmp   0 5f
.control
save i(vout0) i(vout1) i(vout2) i(vout3)
tran 100n 500u 0 1u uic
let i_out0 = i(vout0)
let i_out1 = i(vout1)
let i_out2 = i(vout2)
let i_out3 = i(vout3)
meas tran held0 avg i_out0 from=450u to=500u
meas tran held1 avg i_out1 from=450u to=500u
meas tran held2 avg i_out2 from=450u to=500u
meas tran held3 avg i_out3 from=450u to=500u
print held0 held1 held2 held3 > held_raw.txt
.endc
.end
}
    return $text
}

proc held_currents {celsius words} {
    global folder
    set raw [file join $folder held_raw.txt]
    file delete -force $raw
    run_deck held_$celsius [held_deck $celsius $words]
    set figures [measure::read_figures $raw]
    file rename -force $raw [file join $folder held_raw_$celsius.txt]
    return [measure::need $figures held0 held1 held2 held3]
}

# ----------------------------------------------------------------------------
# Calibration, then held codes
# ----------------------------------------------------------------------------
measure::run {
    prepare_includes
    write_top

    set calibration [calibrate]
    set calibrated [measure::need $calibration post0 post1 post2 post3]
    set words      [measure::need $calibration word0 word1 word2 word3]
    puts "codes found at 27 C: $words"

    set consistency [measure::worst_error_pct [held_currents 27 $words] $calibrated]
    measure::emit consistency_pct $consistency
    if {$consistency > $consistency_limit_pct} {
        error "held codes at 27 C give the calibrated currents only within $consistency %"
    }

    foreach celsius {0 70} {
        set spread [measure::spread_pct [held_currents $celsius $words]]
        puts "spread at $celsius C: $spread %"
        measure::emit spread_pct $spread
    }
}
