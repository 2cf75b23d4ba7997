// ============================================================================
// write_tables.cpp : synthetic corner tables written to a folder
// ============================================================================
#include "link_tables.hpp"
#include "options.hpp"
#include "synthetic.hpp"

#include <filesystem>
#include <iostream>

int main(int argc, char** argv)
{
    try {
        Options options(argc, argv, {"corner", "out", "ui-ps"});
        std::string folder = options.text("out");
        std::filesystem::create_directories(folder);
        write_tables(folder, synthetic_tables(options.text("corner"), options.number("ui-ps", 625) > 1000));
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "write_tables: " << error.what() << "\n";
        return 1;
    }
}
