# gastrel logic through the stock OpenROAD flow

FLOW_HOME ?= /opt/orfs/flow
OUT ?= ../build/flow
WORK := $(abspath $(OUT))
CONFIG := $(abspath config.mk)

.PHONY: all clean

# Run from inside the out folder so that every file the flow writes stays there
all:
	mkdir -p $(WORK)
	cd $(WORK) && $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CONFIG) WORK_HOME=$(WORK) finish

clean:
	rm -rf $(WORK)
