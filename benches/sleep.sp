div2 sleep bench
.include ip/div2.spice
.include fixture.sp

* en never rises, so the seed noise never starts and needs no sizing
.param fin=4.88g emf=0 mode=1 ten=1 en_idle=0
.param seed_step=50p seed_sigma=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vip) i(vib)
tran 1n 200n 0 1n
let idd = i(vip)
let iib = i(vib)
wrdata sleep.txt idd iib
.endc
.end
