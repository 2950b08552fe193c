* mirror: each binary-weighted output against its ideal multiple of the unit current
* The mirror runs as in the oscillator: on the 0.95 V quiet rail, a reference of 32 units of
* 11.47 pA, and the outputs held by the sources that read their currents at the two ends of the
* ramp, 0.2 V and 0.444 V (the threshold at 60 C). Every cascode gate is on, at the unit gate
* less 0.2 V but never below 0.09 V. The same is repeated on a rail sagged to 0.85 V, where the
* floor takes over at every corner but ff and fs. off_current_pa pulls every enable up to the
* rail, as a disabled output is. coupling_ff is the capacitance from each output to the rail,
* the cascode bias and each enable, read as the output's current with a 1 V .ac source on that
* port alone, and ramp_coupling_ff their sum, all that the joined outputs see of nodes that
* follow the rail.

XDUT vdda 0 ref vcas en32 en16 en8 en4 en2 en1 out32 out16 out8 out4 out2 out1 charge_mirror
Vvdda vdda 0 0.95
IREF ref 0 0
Vvcas vcas 0 0.2
Ven32 en32 0 0.2
Ven16 en16 0 0.2
Ven8 en8 0 0.2
Ven4 en4 0 0.2
Ven2 en2 0 0.2
Ven1 en1 0 0.2
Vout32 out32 0 0.2
Vout16 out16 0 0.2
Vout8 out8 0 0.2
Vout4 out4 0 0.2
Vout2 out2 0 0.2
Vout1 out1 0 0.2

.control
set num_threads=1
let unit_current = 11.47e-12
let reference_current = 32*unit_current
alter IREF dc = $&reference_current
* the coupling sum lives in the const plot, which every analysis can see
let total = 0
set units = ( 32 16 8 4 2 1 )
set enables = ( vcas en32 en16 en8 en4 en2 en1 )
foreach rail 0.95 0.85
  alter Vvdda dc = $rail
  foreach ramp 0.2 0.444
    foreach out $units
      alter vout$out dc = $ramp
    end
    * cascode bias from the unit gate, settled over three passes
    foreach pass 1 2 3
      op
      let bias = v(ref) - 0.2
      if bias < 0.09
        let bias = 0.09
      end
      foreach port $enables
        alter v$port dc = $&bias
      end
    end
    op
    echo rail $rail V, outputs at $ramp V
    print v(vdda) v(ref) v(vcas)
    let cascode_source_v = v(xdut.d32)
    print cascode_source_v
    let cascode_source_v = v(xdut.d1)
    print cascode_source_v
    foreach out $units
      let ratio_error_pct = 100*(i(vout$out)/($out*unit_current) - 1)
      print ratio_error_pct
    end
  end
end

* disabled: every enable on the rail, outputs at the top of the ramp
alter Vvdda dc = 0.95
foreach out $units
  alter ven$out dc = 0.95
end
op
foreach out $units
  let off_current_pa = i(vout$out)*1e12
  print off_current_pa
end

* enables on and the ramp at 0.2 V again
foreach out $units
  alter vout$out dc = 0.2
end
foreach pass 1 2 3
  op
  let bias = v(ref) - 0.2
  if bias < 0.09
    let bias = 0.09
  end
  foreach port $enables
    alter v$port dc = $&bias
  end
end

* each output's error under its own name, for the mismatch run
op
foreach out $units
  let output{$out}_error_pct = 100*(i(vout$out)/($out*unit_current) - 1)
  print output{$out}_error_pct
end

* coupling at 100 kHz, every output disabled as the off groups are at code 0, so that what is
* read is capacitance and not the cascodes' gain
foreach out $units
  alter ven$out dc = 0.95
end
op
foreach port vdda $enables
  alter v$port acmag = 1
  ac lin 1 100k 100k
  foreach out $units
    echo coupling from out$out to $port
    let coupling_ff = imag(i(vout$out))/(2*pi*1e5)*1e15
    print coupling_ff
    let const.total = const.total + coupling_ff
  end
  alter v$port acmag = 0
end
let ramp_coupling_ff = const.total
print ramp_coupling_ff
.endc
.end
