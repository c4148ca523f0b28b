# prbs_parity block

BLOCK_NAME := prbs_parity
BLOCK_SOURCE := block/$(BLOCK_NAME)
BLOCK_CONFIG := $(CURDIR)/$(BLOCK_SOURCE)/config.mk
BLOCK_WORK := build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/$(BLOCK_NAME)/base
BLOCK_SIM := $(BLOCK_WORK)/sim
BLOCK_PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
BLOCK_VIEWS := lef/xorkit.lef lef/xorkit_site.lef \
  $(foreach cell,xk_fill_1 xk_inv_4 xk_xorxnor2_kim22_1 xk_xor2_1 xk_xorxnor2_kk14_1 xk_xorxnor2_kn17_1 xk_xorxnor2_kim19_1 xk_xor2tg_1 xk_buf_4,build/gds/$(cell).gds) \
  $(foreach corner,typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C,build/lib/xorkit_$(corner).lib)
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: block prbs-test block-sta strap-check

# run the flow afresh
# ORFS does not see changed views or scripts, so every run starts from synthesis.
block: $(BLOCK_VIEWS)
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME is not set"; exit 1; }
	@rm -rf $(foreach dir,logs objects reports results,$(BLOCK_WORK)/$(dir)/ihp-sg13g2/$(BLOCK_NAME))
	@mkdir -p $(BLOCK_WORK)
	@echo "block: ORFS on $(BLOCK_NAME), results in $(BLOCK_RESULTS)"
	@start=$$(date +%s); \
	( cd $(BLOCK_WORK) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(BLOCK_CONFIG) finish ) > $(BLOCK_WORK)/$(BLOCK_NAME).flow.log 2>&1; \
	status=$$?; \
	echo "block: flow took $$(( $$(date +%s) - start )) s, log in $(BLOCK_WORK)/$(BLOCK_NAME).flow.log"; \
	if [ $$status -ne 0 ]; then tail -n 40 $(BLOCK_WORK)/$(BLOCK_NAME).flow.log; exit $$status; fi
	@test -f $(BLOCK_RESULTS)/6_final.odb && test -f $(BLOCK_RESULTS)/6_final.gds
	@echo "block: $(BLOCK_RESULTS)/6_final.odb and 6_final.gds written"
	$(BLOCK_PYTHON) $(BLOCK_SOURCE)/strap_check.py $(BLOCK_RESULTS)/6_final.gds

# check the routed GDS for strap shorts
strap-check:
	$(BLOCK_PYTHON) $(BLOCK_SOURCE)/strap_check.py $(BLOCK_RESULTS)/6_final.gds

# gate-level PRBS test of the routed netlist
prbs-test:
	@test -f $(BLOCK_RESULTS)/6_final.v || { echo "prbs-test: no $(BLOCK_RESULTS)/6_final.v, run the block first"; exit 1; }
	@mkdir -p $(BLOCK_SIM)
	@echo "prbs-test: compiling $(BLOCK_RESULTS)/6_final.v"
	@iverilog -g2012 -o $(BLOCK_SIM)/tb_prbs_parity.vvp $(BLOCK_SOURCE)/tb_prbs_parity.v \
	  $(BLOCK_RESULTS)/6_final.v verilog/xorkit.v $(KIT_VERILOG)/sg13g2_stdcell.v \
	  $(KIT_VERILOG)/sg13g2_udp.v 2> $(BLOCK_SIM)/iverilog.log \
	  || { cat $(BLOCK_SIM)/iverilog.log; exit 1; }
	vvp -n $(BLOCK_SIM)/tb_prbs_parity.vvp

# slow-corner setup slack
block-sta:
	@test -f $(BLOCK_RESULTS)/6_final.v || { echo "block-sta: no $(BLOCK_RESULTS)/6_final.v, run the block first"; exit 1; }
	sta -no_init -exit $(BLOCK_SOURCE)/sta_slow.tcl
