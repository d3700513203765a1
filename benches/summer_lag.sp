summer lag, loaded by the comparator in its reset phase as just before a decision
.param vcm = {vdd/2}

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* integrator outputs, held at vcm through the ota output resistance
vy1p y1p_s vcm dc 0 ac 0.5
ry1p y1p_s y1p 1k
vy1n y1n_s vcm dc 0 ac -0.5
ry1n y1n_s y1n 1k
vy2p y2p_s vcm dc 0 ac 0
ry2p y2p_s y2p 1k
vy2n y2n_s vcm dc 0 ac 0
ry2n y2n_s y2n 1k

* dac held at a high bit; the references carry the direct path's stimulus
vrp vrefp vcm dc 0.4 ac 0
vrm vrefn vcm dc -0.4 ac 0
vd d 0 {vdd}
vdb db 0 0
xdac db db d d vrefp vrefn dacp dacn vdd 0 dac
xres vcm vcm dacn dacp vgp vgn 0 resistor1
rvgp vgp vcm 10
rvgn vgn vcm 10

xsum y1p y1n y2p y2n dacp dacn sump sumn 0 summer
cw_sump sump 0 3.1f
cw_sumn sumn 0 4.7f
xcmp sump sumn 0 q qb vdd 0 comparator

* h(fs/2)/h(0) per path; with one zero and one pole common to the branches, 1/ratio = tau'/tau
.control
set num_threads=1
ac lin 3 1k 120meg
let h = v(sump) - v(sumn)
let r = h[2]/h[0]
let y1_weight = real(h[0])
let y1_hf_ratio = mag(r)
let y1_hf_phase_deg = 180/pi*phase(r)
let tau_prime_over_tau = 1/y1_hf_ratio
echo "y1_weight = $&y1_weight"
echo "y1_hf_ratio = $&y1_hf_ratio"
echo "y1_hf_phase_deg = $&y1_hf_phase_deg"
echo "tau_prime_over_tau = $&tau_prime_over_tau"
set y1_hf = $&y1_hf_ratio

alter vy1p ac = 0
alter vy1n ac = 0
alter vy2p ac = 0.5
alter vy2n ac = -0.5
ac lin 3 1k 120meg
let h = v(sump) - v(sumn)
let r = h[2]/h[0]
let y2_weight = real(h[0])
let y2_hf_ratio = mag(r)
echo "y2_weight = $&y2_weight"
echo "y2_hf_ratio = $&y2_hf_ratio"

alter vy2p ac = 0
alter vy2n ac = 0
alter vrp ac = 0.5
alter vrm ac = -0.5
ac lin 3 1k 120meg
let h = v(sump) - v(sumn)
let r = h[2]/h[0]
let direct_weight = -real(h[0])
let direct_hf_ratio = mag(r)
let direct_hf_phase_deg = 180/pi*phase(r)
echo "direct_weight = $&direct_weight"
echo "direct_hf_ratio = $&direct_hf_ratio"
echo "direct_hf_phase_deg = $&direct_hf_phase_deg"
let direct_to_y1_hf = direct_hf_ratio/$y1_hf
echo "direct_to_y1_hf = $&direct_to_y1_hf"
.endc
.end
