# keep the including makefile's default goal
RTL_SAVED_GOAL := $(.DEFAULT_GOAL)

RTL_BUILD := build/rtl
RTL_DESIGN := rtl/thorncal_cal_cosim.v rtl/thorncal_cal.sv
RTL_BENCH := rtl/thorncal_cal_tb.sv
RTL_COSIM := $(RTL_BUILD)/thorncal_cal_cosim.so
RTL_SIM := $(RTL_BUILD)/tb/Vthorncal_cal_tb
RTL_VERILATOR_FLAGS := -Wall --build-jobs 1 --top-module

.PHONY: rtl cosim

rtl: $(RTL_BUILD)/lint.ok $(RTL_SIM)

cosim: $(RTL_COSIM)

$(RTL_BUILD)/lint.ok: $(RTL_DESIGN)
	@mkdir -p $(@D)
	verilator --lint-only $(RTL_VERILATOR_FLAGS) thorncal_cal_cosim $(RTL_DESIGN)
	touch $@

$(RTL_SIM): $(RTL_BENCH) $(RTL_DESIGN)
	@mkdir -p $(@D)
	verilator --binary --timing $(RTL_VERILATOR_FLAGS) thorncal_cal_tb \
	  --Mdir $(@D) -o $(@F) $(RTL_BENCH) $(RTL_DESIGN)

# vlnggen names the library after the first .v file, writes into the working
# directory and exits 0 on failure, so it runs inside the build folder and the
# library is checked afterwards
$(RTL_COSIM): $(RTL_DESIGN)
	@mkdir -p $(@D)
	rm -rf $@ $(RTL_BUILD)/thorncal_cal_cosim_obj_dir
	cd $(@D) && ngspice -- vlnggen $(RTL_VERILATOR_FLAGS) thorncal_cal_cosim \
	  $(abspath $(RTL_DESIGN)) </dev/null
	test -f $@

.DEFAULT_GOAL := $(RTL_SAVED_GOAL)
