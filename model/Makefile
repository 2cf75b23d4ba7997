# ============================================================================
# Makefile : link model, its tests and its benchmark
# ============================================================================
CXX      = g++
CXXFLAGS = -std=c++17 -O2 -Wall -Wextra

TOP      = ..
OBJ      = $(TOP)/build/model
TOOLS    = $(TOP)/tools

LIBRARY  = $(addprefix $(OBJ)/,tables.o channel.o receiver.o margin.o lane.o byte.o)
SHARED   = $(OBJ)/options.o $(OBJ)/prbs.o
TESTING  = $(OBJ)/synthetic.o
HEADERS  = $(wildcard *.hpp test/*.hpp) $(TOOLS)/options.hpp $(TOOLS)/prbs.hpp

.PHONY: all test benchmark clean
.SECONDARY:

all: $(OBJ)/link_model $(OBJ)/run_tests $(OBJ)/benchmark

$(OBJ):
	mkdir -p $@

$(OBJ)/%.o: %.cpp $(HEADERS) | $(OBJ)
	$(CXX) $(CXXFLAGS) -I$(TOOLS) -c $< -o $@

$(OBJ)/%.o: test/%.cpp $(HEADERS) | $(OBJ)
	$(CXX) $(CXXFLAGS) -I. -I$(TOOLS) -c $< -o $@

$(OBJ)/%.o: $(TOOLS)/%.cpp $(HEADERS) | $(OBJ)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(OBJ)/link_model: $(OBJ)/link_model.o $(LIBRARY) $(SHARED)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(OBJ)/run_tests: $(OBJ)/run_tests.o $(TESTING) $(LIBRARY) $(SHARED)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(OBJ)/benchmark: $(OBJ)/benchmark.o $(TESTING) $(LIBRARY) $(SHARED)
	$(CXX) $(CXXFLAGS) $^ -o $@

test: all
	$(OBJ)/run_tests $(OBJ)/link_model $(OBJ)/scratch

benchmark: all
	$(OBJ)/benchmark

clean:
	rm -rf $(OBJ)
