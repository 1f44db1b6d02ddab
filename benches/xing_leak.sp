lisca xing_rx leakage: current into IN at 0 and 3.6 V, VDDB at 0 and 3.6 V

* A hand deck, not a case: scripts/xing_leak.py runs it at each
* corner and temperature (it rewrites the .lib and .temp lines below).
* IN is held by an ideal source, VDDB by another, VSSB is ground; OUT
* carries 20 fF. Each state is an operating point, then held for 2 us in
* a transient from it, whose last 0.5 us gives the current (the kit's
* note: take idle current from a transient).

* includes
.include ../cells/xing_rx.spice
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.temp 85

* options
.options method=gear reltol=1e-4

.param vin=3.6
.param vddb=3.6
VIN in 0 {vin}
VDDB vddb 0 {vddb}
Xrx in out vddb 0 xing_rx
CLOAD out 0 20f

.control
set num_threads=1
save i(vin) i(vddb)
foreach vd 0 3.6
  foreach vi 3.6 0
    alterparam vin = $vi
    alterparam vddb = $vd
    reset
    tran 1n 2u 0 10n
    let n = length(time)
    let last = time ge 1.5u
    let iin = -1 * mean(i(vin) * last) / mean(last)
    let tend = time[n - 1]
    echo "leak vin=$vi vddb=$vd iin_na = $&iin tend = $&tend"
    destroy all
  end
end
.endc

.end
