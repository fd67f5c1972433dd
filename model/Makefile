# obrix-model: the C++ model of the Obrix lane around the Verilated logic.
#
#   make -C model [BUILD=/abs/build/dir]          build BUILD/bin/obrix-model and its tests
#   make -C model tool [BUILD=/abs/build/dir]     the tool alone
#   make -C model test [BUILD=/abs/build/dir]     build, then run tests/model
#
# Needs BUILD/lib/libobrix_meas.a (`make tools`) for the PRBS generator. The logic
# (rtl/*.sv, top obrix_ctrl) is Verilated into BUILD/model/ and linked as its library.
# BUILD defaults to ../build from this folder.

HERE      := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT      := $(abspath $(HERE)/..)
BUILD     ?= $(ROOT)/build
override BUILD := $(abspath $(BUILD))
VERILATOR ?= verilator
JOBS      ?= 2

CXX       = g++
CXXFLAGS  = -std=c++17 -O2 -Wall -Wextra -Werror
DEPFLAGS  = -MMD -MP

VROOT     := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VDIR      := $(BUILD)/model
VLIB      := $(VDIR)/Vobrix_ctrl__ALL.a
VRT       := $(VDIR)/libverilated.a
RTL       := $(sort $(wildcard $(ROOT)/rtl/*.sv))
# Verilator's headers are the tool's, not ours: -isystem keeps their warnings out of -Werror.
VINC      := -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd -isystem $(VDIR)

OBJ       := $(BUILD)/obj/model
SRC       := params.cpp frontend.cpp lane.cpp logic.cpp session.cpp scenarios.cpp
LIB_OBJ   := $(SRC:%.cpp=$(OBJ)/%.o)
MAIN_OBJ  := $(OBJ)/main.o
TESTDIR   := $(ROOT)/tests/model
TEST_OBJ  := $(OBJ)/test_model.o
TOOL      := $(BUILD)/bin/obrix-model
TESTS     := $(BUILD)/bin/obrix-model-tests
MEAS      := $(BUILD)/lib/libobrix_meas.a
LIBS      := $(VLIB) $(VRT) -L$(BUILD)/lib -lobrix_meas -pthread

.PHONY: all tool test clean
all: $(TOOL) $(TESTS)
tool: $(TOOL)

$(MEAS):
	@echo "obrix-model: $(MEAS) is missing: run 'make tools' first" >&2; exit 1

# Verilate and compile the logic (its own generated Makefile, its own flags).
$(VLIB) $(VRT) &: $(RTL)
	@test -n "$(RTL)" || { echo "obrix-model: no rtl/*.sv to Verilate" >&2; exit 1; }
	@mkdir -p $(VDIR)
	$(VERILATOR) --cc $(RTL) --top-module obrix_ctrl -Mdir $(VDIR) --build -j $(JOBS) \
	  -CFLAGS "-O2 -std=c++17"

$(OBJ)/%.o: $(HERE)/%.cpp $(VLIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -I$(HERE) -I$(ROOT)/tools/meas $(VINC) -c $< -o $@

$(TEST_OBJ): $(TESTDIR)/test_model.cpp $(VLIB)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -I$(HERE) -I$(ROOT)/tools/meas $(VINC) -c $< -o $@

$(TOOL): $(MAIN_OBJ) $(LIB_OBJ) $(VLIB) $(VRT) $(MEAS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MAIN_OBJ) $(LIB_OBJ) $(LIBS) -o $@

$(TESTS): $(TEST_OBJ) $(LIB_OBJ) $(VLIB) $(VRT) $(MEAS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(TEST_OBJ) $(LIB_OBJ) $(LIBS) -o $@

test: $(TOOL) $(TESTS)
	@$(TESTS) --tool $(TOOL) --cases $(ROOT)/tests/cases/model --work $(BUILD)/model-tests

clean:
	rm -rf $(OBJ) $(VDIR) $(TOOL) $(TESTS)

-include $(wildcard $(OBJ)/*.d)
