*ng_script
* output noise with the per-device listing, then the pulse of a known charge that gives the gain; the caller
* has found the trim code, and its charge source iq carries AC 1 and a pulse of qin at tq
noise v(out) iq dec 20 1k 100meg 1
print all > noise_devices.txt
setplot previous
wrdata noise.txt onoise_spectrum

tran 1n 1.5u
wrdata pulse.txt v(out)
setplot new
let charge = 1e-15
let t_start = 200e-9
wrdata pulse_info.txt charge t_start
