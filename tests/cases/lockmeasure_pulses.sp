lock bench waveforms from pulse sources, for the raw file reader
vref ref 0 pulse(0 1.2 9.95n 100p 100p 19.9n 40n)
vfb fb 0 pulse(0 1.2 10n 100p 100p 19.9n 40n)
vclk clkout 0 pulse(0 1.2 10.975n 50p 50p 2.45n 5n)
vlock lock 0 pwl(0 0 299.95n 0 300.05n 1.2)
vvc vctrl 0 0.5
rref ref 0 1k
rfb fb 0 1k
rclk clkout 0 1k
rlock lock 0 1k
rvc vctrl 0 1k
.control
set num_threads=1
tran 10p 700n
set filetype=binary
write lock.raw time ref fb clkout lock vctrl
.endc
.end
