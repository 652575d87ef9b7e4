pfet_01v8 accumulation varactor c-v at 2.44 ghz
vgate gate 0 dc 0.9 ac 1
vwell well 0 dc 0
xvar 0 gate 0 well sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23

.control
set num_threads=1
let well_v = -0.2
while well_v < 1.81
  alter vwell dc = well_v
  ac lin 1 2.44g 2.44g
  let cap_ff = -imag(i(vgate)) / (2 * 3.14159265 * 2.44e9) * 1e15
  let q = abs(imag(i(vgate)) / real(i(vgate)))
  echo "row $&well_v $&cap_ff $&q"
  let well_v = well_v + 0.1
end
.endc
.end
