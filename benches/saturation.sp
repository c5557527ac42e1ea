olobias-trim saturation margins of the current path
* ============================================================================
* saturation.sp  drain-source margin of the current path, codes held
* ============================================================================
* Devices are probed by their schematic names, so the deck runs with the
* drawn blocks' schematics (signoff sim --schematic), outside CI.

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

.param supply = {vdd}
.param output = 0.6

vvdd   vdd   0 pwl(0 0 10u {supply})
vout0  iout0 0 pwl(0 0 10u {output})
vout1  iout1 0 pwl(0 0 10u {output})
vout2  iout2 0 pwl(0 0 10u {output})
vout3  iout3 0 pwl(0 0 10u {output})
ccmp   cmp   0 5f

.control
* A power-up for each supply end, output voltage and code, read at its end.
* A .op can land on an unphysical state with the master resistor's node at
* hundreds of megavolts, so every case starts from a ramp. The margin is
* |vds| less the model's |vdsat|, read from each device's final state.
save v(vdd) v(xdut.sum0)
set worst = 1e6
foreach supply 1.62 1.98
  foreach output 0.2 1.1
    foreach word 0 31
      alterparam supply = $supply
      alterparam output = $output
      alterparam word0 = $word
      alterparam word1 = $word
      alterparam word2 = $word
      alterparam word3 = $word
      reset
      destroy all
      tran 1u 600u 0 1u uic
      let last = length(time) - 1
      let drop_mv = 1000*(v(vdd)[last] - v(xdut.sum0)[last])
      echo supply $supply V, output $output V, code $word: summing node $&drop_mv mV under vdd
      let least = 1e6
      let margin = 1000*(abs(@m.xdut.xmirror.xms0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmirror.xms0.msky130_fd_pr__pfet_01v8[vdsat]))
      echo xmirror.xms0 $&margin mV
      if margin < least
        let least = margin
      end
      let margin = 1000*(abs(@m.xdut.xtrim0.xms0d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtrim0.xms0d.msky130_fd_pr__pfet_01v8[vdsat]))
      echo xtrim0.xms0d $&margin mV
      if margin < least
        let least = margin
      end
      let margin = 1000*(abs(@m.xdut.xtrim0.xms4d.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtrim0.xms4d.msky130_fd_pr__pfet_01v8[vdsat]))
      echo xtrim0.xms4d $&margin mV
      if margin < least
        let least = margin
      end
      let margin = 1000*(abs(@m.xdut.xtrim0.xmb0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtrim0.xmb0.msky130_fd_pr__pfet_01v8[vdsat]))
      echo xtrim0.xmb0 $&margin mV
      if margin < least
        let least = margin
      end
      let margin = 1000*(abs(@m.xdut.xtrim0.xmb4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtrim0.xmb4.msky130_fd_pr__pfet_01v8[vdsat]))
      echo xtrim0.xmb4 $&margin mV
      if margin < least
        let least = margin
      end
      let margin = 1000*(abs(@m.xdut.xtrim0.xmo.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xtrim0.xmo.msky130_fd_pr__pfet_01v8[vdsat]))
      echo xtrim0.xmo $&margin mV
      if margin < least
        let least = margin
      end
      let margin = 1000*(abs(@m.xdut.xmaster.xcore.xmp2b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmaster.xcore.xmp2b.msky130_fd_pr__pfet_01v8[vdsat]))
      echo xmaster.xcore.xmp2b $&margin mV
      if margin < least
        let least = margin
      end
      let margin = 1000*(abs(@m.xdut.xmaster.xcore.xmp1b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xmaster.xcore.xmp1b.msky130_fd_pr__pfet_01v8[vdsat]))
      echo xmaster.xcore.xmp1b $&margin mV
      if margin < least
        let least = margin
      end
      let margin = 1000*(abs(@m.xdut.xmaster.xcore.xmn4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xmaster.xcore.xmn4.msky130_fd_pr__nfet_01v8[vdsat]))
      echo xmaster.xcore.xmn4 $&margin mV
      if margin < least
        let least = margin
      end
      let margin = 1000*(abs(@m.xdut.xcascode.xmpn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcascode.xmpn.msky130_fd_pr__pfet_01v8[vdsat]))
      echo xcascode.xmpn $&margin mV
      if margin < least
        let least = margin
      end
      echo least margin $&least mV
      if least < $worst
        set worst = "$&least"
      end
    end
  end
end
let least_margin_mv = $worst
print least_margin_mv
.endc
.end
