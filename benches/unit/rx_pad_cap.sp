* rx_pad capacitance at the common mode
.include ../../blocks/rx_pad.sp
vdd vdd 0 {vdd}
vpad pad 0 dc 0.6 ac 1
xpad pad core vdd 0 rx_pad
.control
ac lin 3 100meg 1g
let cpad = imag(-i(vpad))/(2*pi*frequency)
print cpad
op
print -i(vpad)
.endc
.end
