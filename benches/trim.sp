Laumag output common mode at each of the 16 trim codes, loop as source
.param pin_test=0 pin_trim=0 pin_code=0
.include $ROOT/ip/laumag.spice
.include $ROOT/benches/chip.spice
.include $ROOT/benches/code_static.spice
.include $ROOT/benches/loop.spice

Xdut vcc 0 inp inn outp outn iref test code0 code1 code2 code3 code4 code5
+ trim0 trim1 trim2 trim3 laumag

.control
set num_threads=1
op
let supply = v(vcc)
set vs = $&supply
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        let level = $b0 * $vs
        alter vtr0 dc = $&level
        let level = $b1 * $vs
        alter vtr1 dc = $&level
        let level = $b2 * $vs
        alter vtr2 dc = $&level
        let level = $b3 * $vs
        alter vtr3 dc = $&level
        op
        write trim_$b3$b2$b1$b0 v(outp) v(outn)
      end
    end
  end
end
.endc
.end
