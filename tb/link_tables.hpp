// ============================================================================
// link_tables.hpp : corner tables for the logic bench, loaded or synthetic
// ============================================================================
#pragma once

#include "tables.hpp"

#include <array>
#include <string>

struct TableSet {
    Tables      tables;
    bool        synthetic = false;
    std::string source;
};

// Block tables shaped on the first lane's block figures, with the synthetic
// ringing channel of the model tests in place of the trace
Tables synthetic_tables(const std::string& corner, bool half = false);

// folder/CORNER (folder/CORNER_half at half speed) when it holds a table set,
// the synthetic tables otherwise
TableSet bench_tables(const std::string& folder, const std::string& corner, bool half = false);

// Fine steps of coarse bits 0 to 3 to the nearest step, as FINE_PER_COARSE
// and COARSE_WEIGHT1 to COARSE_WEIGHT3 want them
std::array<int, 4> coarse_weights(const Tables& tables);

// Deskew codes for each fine step of the strobe line, in sixteenths
int deskew_per_fine(const Tables& tables);
