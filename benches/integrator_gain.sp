* integrator_gain: first integrator open-loop current gain, cell alone
* ---------------------------------------------------------------------------
* integrator_gain.sp   drawn first integrator, current gain at 10 Hz
* ---------------------------------------------------------------------------
* The bias comes from bench sources near the modulator's typical values,
* and the outputs work into a bench voltage at the next summing node's
* level. A slow, noiseless servo holds the differential output current at
* each set point, and the gain is taken over all the current injected at
* the inputs, so the servo does not bias it.

.param vcgb  = 1.12
.param vnext = 1.87
.param csrc  = 2p
.param gs    = 1e-4

vdda  vdda 0 {vdd}
iib   ib   0 15u
vcg   vcg  0 {vcgb}

xint  sp sn op on ib vcg cm cm vdda 0  integrator
vop   op 0 {vnext}
von   on 0 {vnext}

* bench source
rsp  sp 0 10meg noisy=0
rsn  sn 0 10meg noisy=0
csp  sp 0 {csrc}
csn  sn 0 {csrc}
itp  0 sp dc 0 ac 0.5
itn  sn 0 dc 0 ac 0.5

* servo
fsp  0 sv vop 1
fsn  sv 0 von 1
iset sv 0 dc 0
csv  sv 0 1
rsv  sv 0 1e6 noisy=0
gsp  sp 0 sv 0 {gs}
gsn  0 sn sv 0 {gs}

.control
set num_threads=1
set count = 0
foreach target 0 35u -35u
  destroy all
  alter iset dc = $target
  op
  let miss = abs(i(vop) - i(von) - $target)
  if miss > 0.2u
    echo "error: servo missed output $target"
    quit 1
  end
  ac dec 10 1 1k
  let g = (i(vop) - i(von)) / (1 - 2 * 1e-4 * v(sv))
  let r = real(g)
  meas ac a find vdb(g) at=10
  meas ac s find r at=10
  let as = a * s / abs(s)
  echo "gain at output $target: $&as dB"
  if $count = 0
    set lowest = "$&as"
  else
    let m = $lowest
    if as < m
      set lowest = "$&as"
    end
  end
  let n = $count + 1
  set count = "$&n"
end
if $count = 3
  echo "dc_gain_db = $lowest"
end
.endc
.end
