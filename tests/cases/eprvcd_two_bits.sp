Two bridged pulse trains dumped by eprvcd
V1 a 0 PULSE(0 1.8 1n 10p 10p 2n 4n)
V2 b 0 PULSE(0 1.8 2n 10p 10p 4n 8n)
Aadc [a b] [da db] adc
.model adc adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.tran 10p 20n
.control
set num_threads=1
run
eprvcd da db > two_bits.vcd
.endc
.end
