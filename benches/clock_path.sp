* clock path probe
vddd vddd 0 {vddd}
vin in 0 pulse(0 3.3 1n 0.2n 0.2n 9.6n 20n)
vinb inb 0 pulse(3.3 0 1n 0.2n 0.2n 9.6n 20n)
x1 in inb out vddd 0 level_down
.control
set num_threads=1
tran 10p 40n
meas tran tr when v(out)=0.6 rise=1
echo "level_down_delay_ns = $&tr"
.endc
.end
