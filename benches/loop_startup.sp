* KEVCO loop mode, start-up from the open mode

.include channel_fixture.spice
.include kevco_decimator_cosim.spice
.param vin=0.1 mode=0 mode_after_pulse=1 pulse_at=29u
.param force=1e15

* The reference forces the buffered LOOP line high through force ohms, so that its
* .op holds the loop mode's blocks in their running state with the ring held. The
* transient lifts the force to 1e15 ohms, which also drops the nodesets of the loop mode's
* blocks, so it sets none of their nodes.
vforce forced 0 {vdd}
rforce forced xdut.loopb {force}
.if (force < 1e3)
.nodeset v(xdut.sum)={0.6 * vdd} v(xdut.lfs)={0.6 * vdd}
.endif

* The fixture's nodesets start the open chain near its running state in both operating
* points. Without them the kit's model gave a NaN in the bias block at ss_cold.

.save v(xdut.runb) v(xdut.loopb) @n.xdut.xdac.xsteer.xm3.nsg13_lv_pmos[ids] @n.xdut.xloop.xn4.nsg13_lv_nmos[ids]

* The ring runs in the open mode from 17.5 us until RST_N falls at 29 us, with MODE rising
* beside it. RUN rises again on the 66th clock edge after RST_N returns at 30 us, at 95.5
* us, and the run ends there, on the first edge of RUN with LOOP high.
.control
alterparam force=1
reset
op
* Keep the references as text, because the transient's plot does not see the .op's vectors
let id_op = abs(@n.xdut.xdac.xsteer.xm3.nsg13_lv_pmos[ids])
let copy_op = abs(@n.xdut.xloop.xn4.nsg13_lv_nmos[ids])
set id_ref = "$&id_op"
set copy_ref = "$&copy_op"
alterparam force=1e15
reset
stop when v(xdut.loopb) > 0.5 when v(xdut.runb) > 0.5
tran 10n 110u 0 100n
let last = length(time) - 1
let run_at = time[last]
if run_at gt 109u
  echo "loop_startup: RUN never rose, no figure"
  quit
end
let id_run = abs(@n.xdut.xdac.xsteer.xm3.nsg13_lv_pmos[ids][last])
let copy_run = abs(@n.xdut.xloop.xn4.nsg13_lv_nmos[ids][last])
echo "loop_startup run_at $&run_at id_ref $id_ref id_run $&id_run copy_ref $copy_ref copy_run $&copy_run"
.endc
