segment resistance
Vd p 0 1.0
Vn n 0 0.99
Vg g 0 {vdd}
Xdut p n g 0 sr_medium
.control
op
let r = 0.01/(-i(Vd))/1000
echo "r_kohm = $&r"
.endc
.end
