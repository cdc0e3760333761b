* KEVCO core mirror input response at the balance

.param vdd=1.2 icore=1u

.include ../circuits/kevco_osc_core.spice

* feed the supply
Vsupply VDD 0 {vdd}

* control current, drawn from IIN as kevco_gm draws it, with IIN's load as in core_current
Icore IIN 0 dc {icore} ac 1
Xcore VDD 0 IIN EN FM kevco_osc_core
Cw_iin IIN 0 30f
Cw_fm FM 0 5f

* hold the ring
* Each ring source and sink sits in triode at zero VDS while its stage is idle, in the running
* ring as in the held one, so the held ring loads PB and NB as the running ring does between
* its edges.
Ren EN 0 5k

.control
* The caller sets icore, the balance current of the core.
op
ac dec 20 10 100meg
let hz = real(frequency)
let re_pb = real(v(xcore.pb))
let im_pb = imag(v(xcore.pb))
let re_nb = real(v(xcore.nb))
let im_nb = imag(v(xcore.nb))
let count = length(hz)
let k = 0
while k < count
  let f_k = hz[k]
  let re_pb_k = re_pb[k]
  let im_pb_k = im_pb[k]
  let re_nb_k = re_nb[k]
  let im_nb_k = im_nb[k]
  echo "mirror_input $&f_k $&re_pb_k $&im_pb_k $&re_nb_k $&im_nb_k"
  let k = k + 1
end
.endc

.end
