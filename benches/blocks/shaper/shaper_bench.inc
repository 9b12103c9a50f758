* preamplifier stand-in: charge pulse into Cf with Rf, a 5 ns rise, then the
* 0.85 follower at 0.55 V behind 3 kOhm
* Its resistors are noiseless because the preamplifier carries its own noise.

* 10 ns charge, centre at 105.5 ns, 3.845 fC per MIP
Iq 0 q PULSE(0 {mip*384.5n} 100n 1n 1n 9n 1)
Cq q 0 300f
Rq q 0 1.6667Meg noisy=0

Eq qb 0 q 0 1
Rrise qb qr 1k noisy=0
Crise qr 0 5p

Epf pfs0 0 vol='0.55 - 0.85*v(qr)'
Vpf pfs pfs0 dc 0 ac 1
Rpf pfs pf 3k noisy=0
