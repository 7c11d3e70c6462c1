# A stand-in for ORFS's flow Makefile: a few of its steps, echoed as ORFS
# echoes them, and the results that jisync::block copies
SCRIPTS_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))/scripts
RESULTS_DIR = $(WORK_HOME)/results/jisync/ringcount/base
LOG_DIR = $(WORK_HOME)/logs/jisync/ringcount/base

finish:
	$(SCRIPTS_DIR)/synth.sh $(SCRIPTS_DIR)/synth.tcl $(LOG_DIR)/1_2_yosys.log
	$(SCRIPTS_DIR)/flow.sh 1_synth synth_odb
	$(SCRIPTS_DIR)/flow.sh 2_1_floorplan floorplan
	$(SCRIPTS_DIR)/flow.sh 2_4_floorplan_pdn pdn
	$(SCRIPTS_DIR)/flow.sh 3_3_place_gp global_place
	$(SCRIPTS_DIR)/flow.sh 4_1_cts cts
	$(SCRIPTS_DIR)/flow.sh 5_2_route detail_route
	$(SCRIPTS_DIR)/flow.sh 6_report final_report
	mkdir -p $(RESULTS_DIR)
	cd $(RESULTS_DIR) && touch 6_final.odb 6_final.gds 6_final.v 6_final.def 6_final.spef 6_final.sdc
