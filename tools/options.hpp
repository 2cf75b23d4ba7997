// ============================================================================
// options.hpp : long command-line options and strict number parsing
// ============================================================================
#pragma once

#include <map>
#include <string>
#include <vector>

double parse_number(const std::string& text, const std::string& what);
long parse_integer(const std::string& text, const std::string& what, int base = 10);

class Options {
public:
    Options(int argc, char** argv, const std::vector<std::string>& known);

    bool has(const std::string& name) const;
    std::string text(const std::string& name) const;
    std::string text(const std::string& name, const std::string& fallback) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    long integer(const std::string& name) const;
    long integer(const std::string& name, long fallback) const;
    std::vector<std::string> all(const std::string& name) const;

private:
    std::map<std::string, std::vector<std::string>> values_;
};

void print_figure(const std::string& name, double value);
void print_count(const std::string& name, long value);
