Sequencer as RTL through d_cosim, two frames against the phase table
.include $ROOT/benches/pfb_sequencer_cosim.spice
.option method=gear reltol=1e-4

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* PHASES AND CONTROLS
* cycle c opens at 5 ns + c x 5 ns, 2 ns windows with 0.5 ns gaps
Vphi1 phi1_source 0 PULSE(0 {vdd} 4.95n 100p 100p 1.9n 5n)
Rphi1 phi1_source phi1 50
Vphi2 phi2_source 0 PULSE(0 {vdd} 7.45n 100p 100p 1.9n 5n)
Rphi2 phi2_source phi2 50

* release in phi1 of cycle 2, test select 4 from cycle 6 of the first frame
Vrst rst_source 0 PWL(0 0 15.95n 0 16.05n {vdd})
Rrst rst_source rst_n 50
Vtest test_source 0 PWL(0 0 55.95n 0 56.05n {vdd})
Rtest test_source test_en 50
Vlow low_source 0 0
Rsel0 low_source test_sel0 50
Rsel1 low_source test_sel1 50
Rsel3 low_source test_sel3 50
Vhigh high_source 0 {vdd}
Rsel2 high_source test_sel2 50

Xsequencer phi1 phi2 rst_n test_en test_sel0 test_sel1 test_sel2 test_sel3
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 r p1 ro p2 f1 f2 valid vdd vss pfb_sequencer

* LOADS
* The line drivers are not drawn yet, so each enable sees the input of a
* kit AND gate with its window, and each level a kit buffer.
Xline_s0 line_s0 s0 phi1 vdd vss sg13g2_and2_1
Xline_s1 line_s1 s1 phi1 vdd vss sg13g2_and2_1
Xline_s2 line_s2 s2 phi1 vdd vss sg13g2_and2_1
Xline_s3 line_s3 s3 phi1 vdd vss sg13g2_and2_1
Xline_s4 line_s4 s4 phi1 vdd vss sg13g2_and2_1
Xline_s5 line_s5 s5 phi1 vdd vss sg13g2_and2_1
Xline_s6 line_s6 s6 phi1 vdd vss sg13g2_and2_1
Xline_s7 line_s7 s7 phi1 vdd vss sg13g2_and2_1
Xline_s8 line_s8 s8 phi1 vdd vss sg13g2_and2_1
Xline_s9 line_s9 s9 phi1 vdd vss sg13g2_and2_1
Xline_s10 line_s10 s10 phi1 vdd vss sg13g2_and2_1
Xline_s11 line_s11 s11 phi1 vdd vss sg13g2_and2_1
Xline_s12 line_s12 s12 phi1 vdd vss sg13g2_and2_1
Xline_r line_r r phi1 vdd vss sg13g2_and2_1
Xline_ro line_ro ro phi1 vdd vss sg13g2_and2_1
Xline_f1 line_f1 f1 phi1 vdd vss sg13g2_and2_1
Xline_p2 line_p2 p2 phi2 vdd vss sg13g2_and2_1
Xline_f2 line_f2 f2 phi2 vdd vss sg13g2_and2_1
Xline_p1 line_p1 p1 vdd vss sg13g2_buf_1
Xline_valid line_valid valid vdd vss sg13g2_buf_1

* wire estimates
Cs0 s0 0 10f
Cs1 s1 0 10f
Cs2 s2 0 10f
Cs3 s3 0 10f
Cs4 s4 0 10f
Cs5 s5 0 10f
Cs6 s6 0 10f
Cs7 s7 0 10f
Cs8 s8 0 10f
Cs9 s9 0 10f
Cs10 s10 0 10f
Cs11 s11 0 10f
Cs12 s12 0 10f
Cr r 0 10f
Cro ro 0 10f
Cf1 f1 0 10f
Cp2 p2 0 10f
Cf2 f2 0 10f
Cp1 p1 0 10f
Cvalid valid 0 10f

.control
set num_threads=1
save v(vdd) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(s11) v(s12)
+ v(r) v(p1) v(ro) v(p2) v(f1) v(f2) v(valid)
tran 20p 185n
linearize

* FRAME POSITION
* k counts cycles from cycle 0 of the first frame, k1 is the phi1
* window that a phi1 enable is already set for
let vdd_level = mean(v(vdd))
let c = floor((time - 5n + 1p) / 5n)
let phase = time - 5n - c * 5n
let in_phi2 = phase gt 2.5n
let k = c - 4
let cycle = k - 16 * floor(k / 16)
let k1 = k + in_phi2
let frame1 = floor(k1 / 16)
let cycle1 = k1 - 16 * frame1

* SAMPLE POINTS
let near0 = abs(phase) lt 5p
let near1 = abs(phase - 1n) lt 5p
let near2 = abs(phase - 2n) lt 5p
let near25 = abs(phase - 2.5n) lt 5p
let near35 = abs(phase - 3.5n) lt 5p
let near45 = abs(phase - 4.5n) lt 5p
let inside = (c ge 0) and (c le 35)
let phi1_samples = inside and (near0 or near1 or near2 or near35)
let phi2_samples = inside and (near1 or near25 or near35 or near45)
let level_samples = inside and (near1 or near35)

let errors = 0
let phi1_count = mean(phi1_samples) * length(phi1_samples)
let phi2_count = mean(phi2_samples) * length(phi2_samples)
let level_count = mean(level_samples) * length(level_samples)
if (phi1_count ne 144) or (phi2_count ne 144) or (level_count ne 72)
  echo "error: sample grid has $&phi1_count $&phi2_count $&level_count points"
  let errors = errors + 1000
end

* PHI1 ENABLES
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12
  let expected = (k1 ge 0) and (cycle1 eq $n) and ((frame1 eq 0) or ($n eq 4))
  let value = v(s$n)
  let wrong = phi1_samples and (((value gt vdd_level / 2) ne expected) or ((value gt 0.2 * vdd_level) and (value lt 0.8 * vdd_level)))
  let misses = mean(wrong) * length(wrong)
  if misses gt 0
    echo "error: s$n wrong at $&misses samples"
  end
  let errors = errors + misses
end

let expected_r = (k1 lt 0) or (cycle1 eq 15) or (cycle1 le 11)
let expected_ro = (k1 ge 0) and (cycle1 eq 13)
let expected_f1 = (k1 ge 0) and (cycle1 eq 14)
foreach name r ro f1
  let value = v($name)
  let wrong = phi1_samples and (((value gt vdd_level / 2) ne expected_$name) or ((value gt 0.2 * vdd_level) and (value lt 0.8 * vdd_level)))
  let misses = mean(wrong) * length(wrong)
  if misses gt 0
    echo "error: $name wrong at $&misses samples"
  end
  let errors = errors + misses
end

* PHI2 ENABLES AND LEVELS
let expected_p2 = (k ge 0) and (((in_phi2 eq 1) and (cycle eq 12)) or ((in_phi2 eq 0) and (cycle eq 13)))
let expected_f2 = (k ge 0) and (cycle eq 14)
* P1 is held with R through reset and falls at the first rising phi2 after release
let clearing = (k lt -2) or ((k eq -2) and (in_phi2 eq 0))
let expected_p1 = clearing or ((k ge 0) and (cycle ge 13 - in_phi2) and (cycle le 15 - in_phi2))
let expected_valid = (k ge 15) and ((cycle eq 15) or (cycle le 12 - in_phi2))
let samples_p2 = level_samples
let samples_f2 = phi2_samples
let samples_p1 = level_samples
let samples_valid = level_samples
foreach name p2 f2 p1 valid
  let value = v($name)
  let wrong = samples_$name and (((value gt vdd_level / 2) ne expected_$name) or ((value gt 0.2 * vdd_level) and (value lt 0.8 * vdd_level)))
  let misses = mean(wrong) * length(wrong)
  if misses gt 0
    echo "error: $name wrong at $&misses samples"
  end
  let errors = errors + misses
end

let errors = nint(errors)
echo "sequencer_errors = $&errors"
.endc
.end
