# KEVCO build and test

VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python
CORNER ?= tt
VIN ?= 0.25
WINDOW ?= 0
FIN ?= 100
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
RTL := rtl/kevco_decimator.sv
DESIGN := rtl/kevco_counter.sv rtl/kevco_always_on.sv $(RTL)
COSIM := build/cosim/kevco_decimator.so
CELLS := build/netlist/kevco_decimator.spice
FLOW_POWER := build/flow/power.rpt build/flow/power_open.rpt
BLOCKS := kevco_bias kevco_opamp kevco_vi kevco_osc_core kevco_loop kevco_steer kevco_gm
GDS := $(BLOCKS:%=build/layout/%.gds)
EXTRACTED := $(BLOCKS:%=build/extracted/%.spice)
MERGED := $(BLOCKS:%=build/extracted/%_merged.spice)
LEF := $(BLOCKS:%=build/lef/%.lef)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
OSDI := build/osdi/psp103.osdi
PSP_SOURCE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/verilog-a/psp103

# $(call limited,CPU_SECONDS) runs the command after it under that CPU limit and a wall-time
# limit of four times as much, which stops a tool that hangs without using CPU time.
limited = timeout --kill-after=10 $$(( 4 * $(1) + 60 )) prlimit --cpu=$(1) --

# $(call failed,TOOL,LOG) names the tool that failed or ran past a limit and shows its log
failed = { code=$$?; echo "$(1) failed with exit code $$code$$(test $$code = 124 && echo ', at its wall-time limit'); last lines of $(2):"; tail -20 $(2); exit 1; }

# $(call own_name,MODULE.INSTANCE) gives Yosys commands that rename slang's MODULE$kevco_decimator.INSTANCE to MODULE
own_name = rename $(basename $(1))\$$kevco_decimator$(suffix $(1)) $(basename $(1)); \
    chtype -map $(basename $(1))\$$kevco_decimator$(suffix $(1)) $(basename $(1)) kevco_decimator;

# A recipe that fails leaves no target behind, such as a half-written OSDI file
.DELETE_ON_ERROR:

.PHONY: all build venv tables cosim cells flow osdi layout sinc3 layout-png channel channel-check loop-counts loop-step loop-fastest loop-to-open temp-window temp-corners power-down-window loop-settling loop-model sndr resolution datasheet test clean

# Every recipe, and the posts that signoff starts from them, finds the venv's python3 first.
export PATH := $(abspath $(VENV))/bin:$(PATH)

all: build

build: cosim cells flow osdi layout sinc3

venv: $(VENV)/ready
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@
	@echo "venv: installed requirements.txt in $(VENV)"

tables: venv
	$(PYTHON) -m kevco.tables --out tables

# vlnggen builds the model but stops short of the shared library on this
# ngspice, so the library is linked here from its objects.
cosim: $(COSIM)
$(COSIM): $(DESIGN) rtl/kevco_decimator_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && $(call limited,600) ngspice -b vlnggen ../../rtl/kevco_decimator_cosim.sv $(DESIGN:%=../../%) > vlnggen.log 2>&1 \
	    || $(call failed,ngspice vlnggen with Verilator,build/cosim/vlnggen.log)
	test -f build/cosim/_obj_dir/Vlng__ALL.a || (tail -20 build/cosim/vlnggen.log; false)
	cd build/cosim && $(call limited,120) g++ --shared _obj_dir/verilator_shim.o _obj_dir/verilated.o _obj_dir/verilated_threads.o \
	    _obj_dir/Vlng__ALL.a -pthread -lpthread -latomic -o kevco_decimator.so
	@echo "cosim: built $(COSIM)"

# The counter and its always-on cells stay two modules, because they run from two rails. Slang
# names each module after its instance, so the modules get their own names back before synthesis.
cells: $(CELLS)
$(CELLS): $(DESIGN) kevco/netlist.py | $(VENV)/ready
	mkdir -p build/netlist
	TMPDIR=/tmp $(call limited,120) yosys -q -l build/netlist/yosys.log -p "read_slang --keep-hierarchy $(DESIGN); \
	    $(foreach module,kevco_counter.counter kevco_always_on.always_on,$(call own_name,$(module))) \
	    synth -top kevco_decimator; \
	    dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
	    hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean -purge; \
	    stat -liberty $(LIBERTY); write_json build/netlist/kevco_decimator.json" > build/netlist/yosys.out 2>&1 \
	    || $(call failed,yosys,build/netlist/yosys.log)
	$(PYTHON) -m kevco.netlist build/netlist/kevco_decimator.json $(STDCELL)/spice/sg13g2_stdcell.spice $(CELLS) --subckt kevco_decimator_cells

# The sinc-cubed decimator on the stock ORFS flow, which signoff/kevco_sinc3.toml judges
FLOW_HOME ?= /opt/orfs/flow
SINC3 := build/sinc3
SINC3_GDS := $(SINC3)/results/ihp-sg13g2/kevco_sinc3/base/6_final.gds
SINC3_FLOW := flow/kevco_sinc3.mk flow/kevco_sinc3.sdc flow/kevco_sinc3_cts.tcl flow/make_tracks.tcl flow/fastroute.tcl

sinc3: $(SINC3_GDS)
$(SINC3_GDS): rtl/kevco_sinc3.sv $(SINC3_FLOW)
	rm -rf $(SINC3) && mkdir -p $(SINC3)
	TMPDIR=/tmp $(call limited,1800) $(MAKE) -j1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath flow/kevco_sinc3.mk) \
	    WORK_HOME=$(abspath $(SINC3)) NUM_CORES=1 finish > $(SINC3)/flow.log 2>&1 || $(call failed,the ORFS flow,$(SINC3)/flow.log)
	test -s $@
	@echo "sinc3: routed kevco_sinc3 into $(SINC3_GDS)"

# The kit's PSP 103.6 with Newton step limiting, loaded in place of the kit's
# psp103.osdi by kevco.spice. openvaf-r targets the host CPU by default, so the build
# names a baseline that other machines share: x86-64-v3 where the CPU has AVX2 and FMA,
# which runs a channel deck about 12% faster than generic, and generic elsewhere.
OSDI_CPU := $(shell grep -qw avx2 /proc/cpuinfo && grep -qw fma /proc/cpuinfo && echo x86-64-v3 || echo generic)

# The routed counter's power in each mode at 0.4 V, which the loop window and the power deck add to
# their analog supply
flow: $(FLOW_POWER)
$(FLOW_POWER) &: $(DESIGN) flow/config.mk flow/constraint.sdc flow/fastroute.tcl flow/make_tracks.tcl model/kevco_power_activity.sv kevco/flow.py | $(VENV)/ready
	mkdir -p build/flow
	$(PYTHON) -m kevco.flow --dir build/flow > build/flow/run.log 2>&1 || $(call failed,the counter's flow,build/flow/run.log)
	for report in $(FLOW_POWER); do test -s $$report || exit 1; done
	@grep -E "^flow: (open mode )?logic power" build/flow/run.log

osdi: $(OSDI)
$(OSDI): patches/psp103_limit.patch Makefile
	rm -rf build/osdi && mkdir -p build/osdi
	cp -r $(PSP_SOURCE) build/osdi/src && chmod -R u+w build/osdi/src
	patch -d build/osdi/src -p1 --no-backup-if-mismatch < patches/psp103_limit.patch
	$(call limited,900) openvaf-r -D__NGSPICE__ --target_cpu $(OSDI_CPU) -o $(OSDI) build/osdi/src/psp103.va > build/osdi/openvaf.log 2>&1 \
	    || $(call failed,openvaf-r,build/osdi/openvaf.log)
	test -s $(OSDI)
	@echo "osdi: built $(OSDI) for $(OSDI_CPU)"

# Each block's signoff configuration, whose schematic the extraction is matched against
config_kevco_bias := signoff/kevco_bias.toml
config_kevco_opamp := signoff/kevco_opamp.toml
config_kevco_vi := signoff/kevco_vi.toml
config_kevco_osc_core := signoff/kevco_core.toml
config_kevco_loop := signoff/kevco_filter.toml
config_kevco_steer := signoff/kevco_steer.toml
config_kevco_gm := signoff/kevco_gm.toml
schematic_kevco_osc_core := circuits/kevco_mirror.spice circuits/kevco_ring.spice circuits/kevco_restorer.spice

# A layout fault rebuilds only its GDS, because the extraction stops on a mismatch.
layout: $(EXTRACTED) $(MERGED) $(LEF)
build/layout/%.gds: layout/%.py layout/drawing.py | $(VENV)/ready
	$(PYTHON) layout/$*.py $@

# signoff extract writes build/extracted/CELL.spice, with -D merged= because each configuration simulates the merged one
.SECONDEXPANSION:
build/extracted/%.spice: build/layout/%.gds circuits/%.spice $$(schematic_$$*) $$(config_$$*)
	mkdir -p build/extracted
	$(call limited,600) signoff extract -D merged= $(config_$*) $* > build/extracted/$*.log 2>&1 \
	    || $(call failed,signoff extract with Magic and Netgen,build/extracted/$*.log)
	test -s $@

# Magic's netlist with fingers merged, rail dummies dropped, rppd chains joined and devices named, which the channel's
# decks, the loop configurations and the step-limited runs simulate
# The loop mode's blocks draw their long rppd strings as up to 80 segments, so their chains are
# joined. The open chain's four blocks keep the netlists that their rows were signed off on,
# because any change of them moves where the kit's model stops.
JOINED := kevco_loop kevco_steer kevco_gm
build/extracted/%_merged.spice: build/extracted/%.spice circuits/%.spice kevco/merge.py | $(VENV)/ready
	$(PYTHON) -m kevco.merge $< $@ --schematic circuits/$*.spice $(if $(filter $*,$(JOINED)),--join)

build/lef/%.lef: build/layout/%.gds layout/lef.tcl
	mkdir -p build/lef
	cd build/lef && CELL=$* GDS=$(abspath $<) $(call limited,120) magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/lef.tcl) \
	    > $*.log 2>&1 < /dev/null || $(call failed,Magic lef write,build/lef/$*.log)
	test -s $@

layout-png: $(GDS) | $(VENV)/ready
	for block in $(BLOCKS); do $(PYTHON) layout/layout_png.py build/layout/$$block.gds doc/layout_$$block.png || exit 1; done

channel: cosim osdi layout
	$(PYTHON) -m kevco.channel --corner $(CORNER) --vin $(VIN) --window $(WINDOW)

# Stands in for the 'tool:' rows of signoff/pending, which signoff can run only with the kit's
# psp103.osdi, whose flip-flops stop ngspice within a window.
channel-check: cosim cells flow osdi layout
	$(PYTHON) -m kevco.check $(if $(JOBS),-j $(JOBS)) $(if $(MORE_CORES),--more-cores $(MORE_CORES)) $(if $(IDLE_CORES),--take-idle-cores)

# Recorded loop-mode runs, not in CI, each writing its log to build/loop for the datasheet:
# counts at 0.1, 0.25 and 0.4 V at ss_cold and ff_hot, an input step from 0.3 to 0.4 V at
# ss_cold_bcs, SD against the FM edges with the fastest ring at ss_cold_bcs, and the open mode's
# window after a loop-mode window at tt
recorded = mkdir -p build/loop && bash -o pipefail -c '$(PYTHON) -m kevco.loop_record $(1) $(if $(JOBS),-j $(JOBS)) 2>&1 | tee build/loop/$(2).log'

loop-counts: cosim flow osdi layout
	$(call recorded,counts,counts)

loop-step: cosim flow osdi layout
	$(call recorded,step,step)

loop-fastest: cosim flow osdi layout
	$(call recorded,fastest,fastest)

loop-to-open: cosim flow osdi layout
	$(call recorded,to-open,to_open)

# A counted loop-mode window at tt with TSEL at 1, against 256 VP / (0.75 VDD) with VP from the same run
temp-window: cosim flow osdi layout
	$(call recorded,temp-window,temp_window)

# The temperature balance at the four corners after tt, each trimmed at its own supply, with the
# kit's model on the drawn blocks; JOBS runs at a time
temp-corners: venv layout
	mkdir -p build/temp && bash -o pipefail -c '$(PYTHON) -m kevco.temperature corners $(if $(JOBS),-j $(JOBS)) 2>&1 | tee build/temp/corners.log'

# A 256-clock window after a 100 us power-down at tt and 0.25 V in both modes, against the same
# window from rest, with the step-limited build; JOBS runs at a time
power-down-window: cosim osdi layout
	mkdir -p build/power_down && bash -o pipefail -c '$(PYTHON) -m kevco.wake_record $(if $(JOBS),-j $(JOBS)) 2>&1 | tee build/power_down/window.log'

# The loop mode's settling after RUN at every corner and both input ends, which sets the
# counter's settling span, with the step-limited build; JOBS runs at a time
loop-settling: cosim osdi layout
	mkdir -p build/loop_settling && bash -o pipefail -c '$(PYTHON) -m kevco.loop_settling run $(if $(JOBS),-j $(JOBS)) 2>&1 | tee build/loop_settling/run.log'

# The model's loop mode at CORNER, from block runs on the extracted blocks
loop-model: venv layout
	$(PYTHON) -m kevco.loop_model --corner $(CORNER)

# The model's SD spectrum at tt, from block runs on the extracted core
sndr: venv layout
	$(PYTHON) -m kevco.snr sndr --fin $(FIN)

# Each window mode's resolution in both modes, count and sinc-cubed word, from block runs on the extracted chain; JOBS runs at a time
resolution: venv layout
	$(PYTHON) -m kevco.resolution $(if $(JOBS),-j $(JOBS))

# Reads signoff's last run of kevco.toml and the log of make channel-check; RUN names them
datasheet: venv
	$(PYTHON) -m kevco.datasheet $(if $(RUN),--label "$(RUN)")

# -rx prints each listed miss with its reason
test: build
	$(PYTHON) -m pytest -q -rx tests

clean:
	rm -rf build/sinc3 build/cosim build/netlist build/flow build/osdi build/signoff build/layout build/extracted build/lef
