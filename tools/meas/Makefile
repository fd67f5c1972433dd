# obrix-meas: the measurement tool of the Obrix benches.
#
#   make -C tools/meas [BUILD=/abs/build/dir]        library, tool and test binary
#   make -C tools/meas test [BUILD=/abs/build/dir]   build, then run the tests
#
# Outputs: BUILD/bin/obrix-meas, BUILD/bin/obrix-meas-tests, BUILD/lib/libobrix_meas.a
# (the library, for other C++ code: -I tools/meas -L BUILD/lib -lobrix_meas).
# BUILD defaults to ../../build from this folder. A relative BUILD is taken from this
# folder too (make -C changes into it). NGSPICE names the simulator of the round-trip test.

HERE    := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT    := $(abspath $(HERE)/../..)
BUILD   ?= $(ROOT)/build
override BUILD := $(abspath $(BUILD))
NGSPICE ?= ngspice

CXX      = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -Werror
DEPFLAGS = -MMD -MP

TESTDIR  := $(ROOT)/tests/meas
CASES    := $(ROOT)/tests/cases/meas
OBJ      := $(BUILD)/obj/meas
TOBJ     := $(BUILD)/obj/meas-tests

LIB_SRC  := util.cpp prbs.cpp wave.cpp pwl.cpp bits.cpp eye.cpp energy.cpp stress.cpp settled.cpp words.cpp joined.cpp margin.cpp clockphase.cpp cli.cpp
LIB_OBJ  := $(LIB_SRC:%.cpp=$(OBJ)/%.o)
TEST_SRC := $(notdir $(wildcard $(TESTDIR)/*.cpp))
TEST_OBJ := $(TEST_SRC:%.cpp=$(TOBJ)/%.o)

LIBA     := $(BUILD)/lib/libobrix_meas.a
TOOL     := $(BUILD)/bin/obrix-meas
TESTS    := $(BUILD)/bin/obrix-meas-tests

.PHONY: all test clean
all: $(TOOL) $(TESTS)

$(OBJ)/%.o: $(HERE)/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -c $< -o $@

$(TOBJ)/%.o: $(TESTDIR)/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -I$(HERE) -c $< -o $@

$(LIBA): $(LIB_OBJ)
	@mkdir -p $(@D)
	rm -f $@
	ar rcs $@ $^

$(TOOL): $(OBJ)/main.o $(LIBA)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $< -L$(BUILD)/lib -lobrix_meas -o $@

$(TESTS): $(TEST_OBJ) $(LIBA)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(TEST_OBJ) -L$(BUILD)/lib -lobrix_meas -o $@

test: $(TOOL) $(TESTS)
	@$(TESTS) --cli $(TOOL) --cases $(CASES) --ngspice $(NGSPICE)

clean:
	rm -rf $(OBJ) $(TOBJ) $(LIBA) $(TOOL) $(TESTS)

-include $(wildcard $(OBJ)/*.d $(TOBJ)/*.d)
