ant_l alone: impedance at ant against vss at 2.441 GHz and its quality factor

xdut ant 0 ant_l

iprobe 0 ant dc 0 ac 1

.control
set num_threads=1
ac lin 1 2.441g 2.441g
let z = v(ant)
let q = imag(z) / real(z)
let l_nh = imag(z) / (2 * pi * 2.441g) * 1e9
let r_ohm = real(z)
echo "q = $&q"
echo "l_nh = $&l_nh"
echo "r_ohm = $&r_ohm"
.endc
.end
