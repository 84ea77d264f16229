* nfet_01v8 against current density

* load the corner models named by the driver
.param mc_mm_switch=0 mc_pr_switch=0
.include "$SWEEP_MODELS"

* bias the swept devices at VDS 0.9 V
vgs g 0 0
vd1 d1 0 0.9
vd2 d2 0 0.9
vd3 d3 0 0.9
x1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
x2 d2 g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
x3 d3 g 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* hold the off devices at zero gate drive, drains through ammeters
voff doff 0 0
vo1 doff do1 0
vo2 doff do2 0
xo1 do1 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.35 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xo2 do2 0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set device = nfet_01v8
set model = sky130_fd_pr__nfet_01v8
set lengths = ( 0.5 1 2 )
set off_lengths = ( 0.35 0.5 )
let width = 10

* take corner and temperature from the driver
if $?corner * $?celsius = 0
  echo error: run with -D corner=NAME -D celsius=DEGREES
  quit 1
end
if $?outdir = 0
  set outdir = build/sweeps
end
option temp=$celsius
set wr_singlescale
set wr_vecnames

* sweep the gate of every length at once
foreach index 1 2 3
  set dev = @m.x{$index}.m{$model}
  save vd{$index}#branch {$dev}[gm] {$dev}[gds] {$dev}[cgg] {$dev}[cgso] {$dev}[cgdo] {$dev}[vdsat]
end
save g
dc vgs 0 1.8 0.005
if length(v(g)) < 361
  echo error: gate sweep stopped early
  quit 1
end

* derive the sizing figures per length
foreach index 1 2 3
  set dev = @m.x{$index}.m{$model}
  let vgs = v(g)
  let id = -vd{$index}#branch
  let idw = id / width
  let gm = {$dev}[gm]
  let gds = {$dev}[gds]
  * add the overlaps, which the model cgg leaves out
  let cgg = {$dev}[cgg] + {$dev}[cgso] + {$dev}[cgdo]
  let gmid = gm / id
  let gain = gm / gds
  let ft = gm / (2 * pi * cgg)
  let vdsat = {$dev}[vdsat]
  wrdata $outdir/{$device}_{$corner}_l$lengths[$index].dat vgs idw gmid gain ft vdsat id gm gds cgg
end

* sweep the off current against drain voltage
* Drop gmin to 1e-15 S here, because the default 1e-12 S across each junction
* passes 2 pA at 1.98 V, more than a cold device leaks.
option gmin=1e-15
save all
dc voff 0 1.98 0.01
foreach index 1 2
  let vds = v(doff)
  let ioffw = vo{$index}#branch / width
  wrdata $outdir/{$device}_{$corner}_off_l$off_lengths[$index].dat vds ioffw
end
echo swept $device at $corner, $celsius C
quit 0
.endc

.end
