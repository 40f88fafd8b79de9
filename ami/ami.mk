# IBIS-AMI receiver model: tables and shared library

AMI_TABLES ?= ami/tables.cpp
AMI_SO     ?= build/ami/libcatrx_rx.so
AMI_CXX    ?= g++
AMI_FLAGS  := -std=c++17 -O2 -fPIC -shared -Wall -Wextra

.PHONY: ami ami-tables kit

ami: $(AMI_SO)

$(AMI_SO): ami/catrx_rx.cpp ami/tables.h $(AMI_TABLES)
	@mkdir -p $(dir $@)
	$(AMI_CXX) $(AMI_FLAGS) -Iami -o $@ ami/catrx_rx.cpp $(AMI_TABLES)

# Take one model run folder per corner, for example
#   make ami-tables AMI_TT=build/model-bench/tt/... AMI_SLOW=... AMI_FAST=...
# A single corner needs its own AMI_TABLES, because ami/tables.cpp holds all three. The parameter file
# goes beside the IBIS file for the shipped tables and beside AMI_TABLES for any other set.
ami-tables: venv
	@if [ -z "$(AMI_TT)$(AMI_SLOW)$(AMI_FAST)" ]; then \
	  echo "ami-tables: name the model run folders, as AMI_TT=DIR AMI_SLOW=DIR AMI_FAST=DIR"; exit 1; \
	fi
	$(PYTHON) ami/make_tables.py $(if $(AMI_TT),--tt $(AMI_TT)) $(if $(AMI_SLOW),--slow $(AMI_SLOW)) \
	  $(if $(AMI_FAST),--fast $(AMI_FAST)) --out $(AMI_TABLES)

# the board team's folder: IBIS file, AMI parameter file and the library side by side
KIT ?= build/kit/catrx
kit: venv $(AMI_SO)
	$(PYTHON) ibis/kit.py --library $(AMI_SO) --out $(KIT)
