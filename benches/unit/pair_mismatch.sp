* pair mismatch: dVbe sigma of one-unit and eight-unit npn13G2 pairs over fixed seeds

* The kit's mismatch library is loaded here instead of header.spice, whose nominal HBT
* section would define npn13G2 a second time.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch
.temp 27

* ONE UNIT A SIDE
Ia 0 a1 0.25m
Ib 0 b1 0.25m
XQa1 a1 a1 0 0 npn13G2 Nx=1
XQb1 b1 b1 0 0 npn13G2 Nx=1

* EIGHT UNITS A SIDE
Ia8 0 a8 2m
Ib8 0 b8 2m
XQa81 a8 a8 0 0 npn13G2 Nx=1
XQa82 a8 a8 0 0 npn13G2 Nx=1
XQa83 a8 a8 0 0 npn13G2 Nx=1
XQa84 a8 a8 0 0 npn13G2 Nx=1
XQa85 a8 a8 0 0 npn13G2 Nx=1
XQa86 a8 a8 0 0 npn13G2 Nx=1
XQa87 a8 a8 0 0 npn13G2 Nx=1
XQa88 a8 a8 0 0 npn13G2 Nx=1
XQb81 b8 b8 0 0 npn13G2 Nx=1
XQb82 b8 b8 0 0 npn13G2 Nx=1
XQb83 b8 b8 0 0 npn13G2 Nx=1
XQb84 b8 b8 0 0 npn13G2 Nx=1
XQb85 b8 b8 0 0 npn13G2 Nx=1
XQb86 b8 b8 0 0 npn13G2 Nx=1
XQb87 b8 b8 0 0 npn13G2 Nx=1
XQb88 b8 b8 0 0 npn13G2 Nx=1

.control
let seeds = 32
let one = vector(seeds)
let eight = vector(seeds)

* SEED LOOP
* agauss is drawn when the netlist is read, so each seed reloads it with mc_source.
let k = 0
dowhile k lt seeds
  let seed = k + 1
  setseed $&seed
  mc_source
  op
  let one[k] = (v(a1) - v(b1)) * 1000
  let eight[k] = (v(a8) - v(b8)) * 1000
  let k = k + 1
end

* SAMPLE SIGMAS
setplot const
let mean_one = mean(one)
let mean_eight = mean(eight)
let sigma_one_mv = sqrt(mean((one - mean_one)^2) * seeds / (seeds - 1))
let sigma_eight_mv = sqrt(mean((eight - mean_eight)^2) * seeds / (seeds - 1))
let samples = seeds
print samples
print sigma_one_mv
print sigma_eight_mv
.endc
.end
