# ============================================================================
# Makefile : measurement and stimulus programs with their tests
# ============================================================================
CXX      = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra

TOP      = ..
BIN      = $(TOP)/build/bin
OBJ      = $(TOP)/build/tools
CASES    = $(TOP)/tests/cases/tools

PROGRAMS = prbs_frame word_check eye_width energy diff_window sample_distance burst_read
LIBRARY  = $(OBJ)/options.o $(OBJ)/wave.o $(OBJ)/prbs.o
HEADERS  = $(wildcard *.hpp)

.PHONY: all test clean
.SECONDARY:

all: $(addprefix $(BIN)/,$(PROGRAMS))

$(OBJ) $(BIN):
	mkdir -p $@

$(OBJ)/%.o: %.cpp $(HEADERS) | $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(OBJ)/%.o: test/%.cpp $(HEADERS) | $(OBJ)
	$(CXX) $(CXXFLAGS) -I. -c $< -o $@

$(BIN)/%: $(OBJ)/%.o $(LIBRARY) | $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(OBJ)/run_tests: $(OBJ)/run_tests.o $(LIBRARY)
	$(CXX) $(CXXFLAGS) $^ -o $@

test: all $(OBJ)/run_tests
	$(OBJ)/run_tests $(BIN) $(OBJ)/scratch $(CASES)

clean:
	rm -rf $(OBJ) $(addprefix $(BIN)/,$(PROGRAMS))
