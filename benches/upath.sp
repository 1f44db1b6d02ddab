lisca up-path: PAD to VDD through one unpowered slice

* includes
.include ../cells/io_slice.spice
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

* options
.options method=gear reltol=1e-4 abstol=1e-10 chgtol=1e-13

* sources
* The forced current enters PAD and leaves through VVDD, so i(vvdd)
* reads it back.
VVDD vdd 0 0
IPAD 0 pad 0
RPG pgate vdd 1k
RNG ngate 0 1k

* device under test
XS pad vdd 0 0 pgate ngate io_slice

* control
.control
set num_threads=1
save v(pad) v(vdd) i(vvdd)

let temps = vector(3)
let temps[0] = -20
let temps[1] = 27
let temps[2] = 85

let t = 0
while t < 3
  let tc = temps[t]
  option temp = $&tc
  dc IPAD 0 0.7 0.05
  let vup = v(pad) - v(vdd)
  let iout = i(vvdd)
  let n = length(vup)
  echo "upath_points $&tc $&n"
  let j = 0
  while j < n
    let iforce = 0.05 * j
    let vj = vup[j]
    let ij = iout[j]
    echo "upath $&tc $&iforce $&ij $&vj"
    let j = j + 1
  end
  destroy all
  let t = t + 1
end
echo "upath_done"
.endc

.end
