# gs_core device cells

# Each row gives the cell, the generator, the total W, L and fingers of a transistor,
# w and l of a MIM, or the total l and segment count of a resistor, then the share of
# each source and drain strip covered by met1, in percent. A share written as two values,
# such as 100/25, applies to the even and the odd strips counted from the cell's edge.
# The cascodes and their CMFB replicas take met1 over part of each strip only, which cuts
# the coupling between their drains and sources. The stage-2 sinks do so on their drain
# strips, which cuts the coupling from the output to their AC-coupled gates.
# R_b is two segments, so that both of its ends face C_b.
set devices {
  pair        nfet_01v8_lvt      144    0.6    8    100
  s1_tail     nfet_01v8          160    1      16   100
  s1_switch   nfet_01v8          80     0.15   8    100
  s1_eqn      nfet_01v8_lvt      6      0.15   1    100
  s1_eqp      pfet_01v8_lvt      12     0.35   2    100
  s1_head     pfet_01v8          200    0.15   20   100
  s1_load     pfet_01v8_lvt      40     1      4    100
  s1_casc     pfet_01v8_lvt      320    0.5    16   25
  s2_head     pfet_01v8          100    0.15   10   100
  s2_drive    pfet_01v8_lvt      120    1.5    12   100
  s2_sink     nfet_01v8          160    1      16   100/25
  s2_switch   nfet_01v8          40     0.15   4    100
  s2_bypass   nfet_01v8_lvt      8      0.15   2    100
  cm_tail     nfet_01v8          80     1      8    100
  cm_switch   nfet_01v8          100    0.15   10   100
  cm_pair     nfet_01v8_lvt      40     1      4    100
  cm_head     pfet_01v8          100    0.15   10   100
  cm_diode    pfet_01v8_lvt      18.5   1      2    100
  cm_casc     pfet_01v8_lvt      160    0.5    8    40
  cm_park_p   pfet_01v8          1      0.15   1    100
  cm_park_n   nfet_01v8          1      0.15   1    100
  cm_hold     nfet_01v8          1      0.15   1    100
  wk_hold_p   pfet_01v8          2      0.15   1    100
  wk_hold_n   nfet_01v8          2      0.15   1    100
  wk_clamp_n  nfet_01v8_lvt      4      0.15   1    100
  wk_clamp_p  pfet_01v8_lvt      8      0.35   1    100
  inv_n       nfet_01v8          0.84   0.15   1    100
  inv_p       pfet_01v8          1.68   0.15   1    100
  cc          cap_mim_m3_1       25.5   25.5   -    -
  cb          cap_mim_m3_1       18.7   18.7   -    -
  cs          cap_mim_m3_1       11     11     -    -
  csg         cap_mim_m3_1       32     32     -    -
  rs          res_high_po_0p35   -      196    12   -
  rb          res_high_po_0p35   -      5      2    -
}

set out [file normalize build/layout/devices]
file mkdir $out
cd $out

# draw each cell and write its GDS
foreach {name generator width length fingers cover} $devices {
  puts "drawing $name ($generator)"
  set params [sky130::sky130_fd_pr__${generator}_defaults]
  switch -glob $generator {
    cap_mim* {
      dict set params w $width
      dict set params l $length
    }
    res_* {
      # Each resistor is drawn as equal segments, and the two sense resistors share one
      # array, interleaved.
      if {$name eq "rs"} {
        set count [expr {2 * $fingers}]
      } else {
        set count $fingers
      }
      dict set params l [expr {$length / double($fingers)}]
      dict set params nx $count
      dict set params viagb 100
    }
    default {
      # The pair cell holds both devices, finger by finger, with a dummy at each end.
      if {$name eq "pair"} {
        set count [expr {2 * $fingers + 2}]
      } else {
        set count $fingers
      }
      dict set params w [expr {$width / double($fingers)}]
      dict set params l $length
      dict set params nf $count
      dict set params topc 1
      dict set params botc 0
      # The generator calls the even strips drains and the odd strips sources.
      if {[string first / $cover] >= 0} {
        lassign [split $cover /] even odd
      } else {
        set even $cover
        set odd $cover
      }
      dict set params viadrn $even
      dict set params viasrc $odd
      # Metal on the guard ring's bottom side becomes the row's supply rail.
      dict set params viagb 100
    }
  }

  # Delete any old view first, because the generator draws over a cell of the same name.
  file delete -force $name.mag
  load $name -force
  sky130::sky130_fd_pr__${generator}_draw $params
  save $name.mag
  gds write $name.gds
}

quit -noprompt
