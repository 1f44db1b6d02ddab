* lisca cross zap probes and control
* Shared by benches/cross_zap.sp, benches/cross_zap_back.sp and their
* test cases, which give the nodes and sources below, the parameters side,
* pad and pol, and the vectors twin, pads, dir and link_um (.csparam).
* Each zap runs from the unpowered state, with the tester's charge as its
* initial condition. dir = 1 takes the zaps that drive current from VSS_A
* to VSS_B (A's pads and VDD pad positive, B's pads negative), dir = -1
* the others (A's pads and VDD pad negative, B's pads positive).
*
* Figures of each zap, named by its pin (a1 is pad 1 of A, b8 pad 8 of B,
* vdda the VDD pad of A) and polarity (pos, neg):
*   vbuf_cross  the zapped pad to its local VSS (local VSS to the pad when
*               negative), peak, V
*   rail_cross  A's VDD to VSS at its VDD pad (VSS to VDD when negative),
*               peak, V, for the VDD pad's zaps
*   xing_gate   the receiver's gate to B's rails beside it, largest
*               magnitude, V
*   vss_offset  VSS_A to VSS_B in magnitude, at the two VSS pads and across
*               the boundary, largest, V
*   link_jd     the link's current over one direction's junction
*               perimeter, peak, mA/um
* A zap is settled when the tester's current at the window's end is under
* a quarter of its peak and its pad or rail figure peaks in the first half
* of the window; a zap that is not settled, stops short or loses a trace
* keeps its sentinel, and every figure then prints failed.

* control, cross_zap_a1_pos.dat and cross_zap_b1_pos.dat for plots
.control
set num_threads=1
save v(pada1) v(pada2) v(pada3) v(pada4) v(pada5) v(pada6) v(pada7) v(pada8)
+ v(padb1) v(padb2) v(padb3) v(padb4) v(padb5) v(padb6) v(padb7) v(padb8)
+ v(vssa1) v(vssa2) v(vssa3) v(vssa4) v(vssa5) v(vssa6) v(vssa7) v(vssa8)
+ v(vssb1) v(vssb2) v(vssb3) v(vssb4) v(vssb5) v(vssb6) v(vssb7) v(vssb8)
+ v(vssa0) v(vssa9) v(vdda9) v(vdda1) v(vssb0) v(vddb0) v(vddb1) v(xin) v(xrx.g)
+ i(vlink) i(l.xhbm.lhbm)
set wr_singlescale
set wr_vecnames

* the pads zapped in each bank
if pads = 8
  set padlist = ( 1 2 3 4 5 6 7 8 )
else
  set padlist = ( 1 8 )
end

* sentinels, one a zap: the pad or rail figure, the gate, the offset and
* the density keep -1 unless the zap is measured; kind is 1 for a pad
* zap and 2 for a VDD pad zap
let nzap = 2 * pads + 1
let fbuf = vector(nzap) * 0 - 1
let fgate = vector(nzap) * 0 - 1
let foff = vector(nzap) * 0 - 1
let fjd = vector(nzap) * 0 - 1
let kind = vector(nzap) * 0
let z = 0

foreach side 1 2 3
  if $side = 1
    set tag = a
    set pins = ( $padlist )
  end
  if $side = 2
    set tag = b
    set pins = ( $padlist )
  end
  if $side = 3
    set tag = vdda
    set pins = ( 9 )
  end
  foreach pp $pins
    if $side = 2
      let pv = -1 * dir
    else
      let pv = dir
    end
    foreach pol $&pv
      if $pol > 0
        set sgn = pos
      else
        set sgn = neg
      end
      if $side = 3
        set name = vdda_{$sgn}
      else
        set name = {$tag}{$pp}_{$sgn}
      end
      alterparam side = $side
      alterparam pad = $pp
      alterparam pol = $pol
      reset
      tran 0.2n $&twin 0 10n uic
      let tend = 0
      let tend = time[length(time) - 1]
      if $pp = 1
        if $pol > 0
          if $side < 3
            wrdata cross_zap_{$tag}1_pos.dat v(pad{$tag}1) v(vss{$tag}1) v(vdda1) v(vssa9) v(vssa0)
            + v(vssb0) v(vddb0) v(vddb1) v(xin) v(xrx.g) i(vlink) i(l.xhbm.lhbm)
          end
        end
      end
      if tend > 0.999 * twin
        let lost = 0
        let half = (time ge (twin / 2))
        let early = 1 - half

        * the tester's current, under a quarter of its peak at the end
        let settled = 0
        let trace = 0
        let trace = abs(i(l.xhbm.lhbm))
        if length(trace) < 2
          let lost = lost + 1
        else
          if trace[length(trace) - 1] < 0.25 * vecmax(trace)
            let settled = 1
          end
        end

        * the pad or rail figure, with its peak in the first half
        let vb = 0
        if $side = 3
          let vb = $pol * (v(vdda9) - v(vssa9))
        else
          let vb = $pol * (v(pad{$tag}{$pp}) - v(vss{$tag}{$pp}))
        end
        if length(vb) < 2
          let lost = lost + 1
        else
          if vecmax(vb * half - 1e3 * early) >= vecmax(vb)
            let settled = 0
          end
        end

        * the receiver's gate to B's rails beside it
        let gate = -1
        let trace = 0
        let trace = v(xrx.g) - v(vssb0)
        if length(trace) < 2
          let lost = lost + 1
        else
          let gate = vecmax(abs(trace))
        end
        let trace = 0
        let trace = v(xrx.g) - v(vddb0)
        if length(trace) < 2
          let lost = lost + 1
        else
          if vecmax(abs(trace)) > gate
            let gate = vecmax(abs(trace))
          end
        end

        * the ground offset at the pads and across the boundary
        let off = -1
        let trace = 0
        let trace = v(vssa0) - v(vssb0)
        if length(trace) < 2
          let lost = lost + 1
        else
          let off = vecmax(abs(trace))
        end
        let trace = 0
        let trace = v(vssa9) - v(vssb0)
        if length(trace) < 2
          let lost = lost + 1
        else
          if vecmax(abs(trace)) > off
            let off = vecmax(abs(trace))
          end
        end

        * the link's density
        let jd = -1
        let trace = 0
        let trace = i(vlink)
        if length(trace) < 2
          let lost = lost + 1
        else
          let jd = 1e3 * vecmax(abs(trace)) / link_um
        end

        if lost = 0
          if settled = 1
            let fbuf[z] = vecmax(vb)
            let fgate[z] = gate
            let foff[z] = off
            let fjd[z] = jd
          end
        end
      end
      if $side = 3
        let kind[z] = 2
        set fig = rail_cross
      else
        let kind[z] = 1
        set fig = vbuf_cross
      end
      let shown = fbuf[z]
      if shown < 0
        echo "{$fig}_$name = failed"
        echo "xing_gate_$name = failed"
        echo "vss_offset_$name = failed"
        echo "link_jd_$name = failed"
      else
        echo "{$fig}_$name = $&shown"
        let shown = fgate[z]
        echo "xing_gate_$name = $&shown"
        let shown = foff[z]
        echo "vss_offset_$name = $&shown"
        let shown = fjd[z]
        echo "link_jd_$name = $&shown"
      end
      destroy all
      let z = z + 1
    end
  end
end

* figures, failed if any zap kept a sentinel
let missing = 0
let vmax = 0
let rmax = 0
let k = 0
while k < nzap
  if fbuf[k] < 0
    let missing = missing + 1
  end
  if fgate[k] < 0
    let missing = missing + 1
  end
  if foff[k] < 0
    let missing = missing + 1
  end
  if fjd[k] < 0
    let missing = missing + 1
  end
  if kind[k] = 1
    if fbuf[k] > vmax
      let vmax = fbuf[k]
    end
  else
    if fbuf[k] > rmax
      let rmax = fbuf[k]
    end
  end
  let k = k + 1
end
if missing > 0
  echo "cross_missing = $&missing"
  echo "vbuf_cross = failed"
  echo "rail_cross = failed"
  echo "xing_gate = failed"
  echo "vss_offset = failed"
  echo "link_jd = failed"
else
  let shown = vecmax(fgate)
  let worst = vecmax(foff)
  let dense = vecmax(fjd)
  echo "vbuf_cross = $&vmax"
  echo "rail_cross = $&rmax"
  echo "xing_gate = $&shown"
  echo "vss_offset = $&worst"
  echo "link_jd = $&dense"
end
.endc
