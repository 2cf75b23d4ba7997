// ============================================================================
// options.cpp : long command-line options and strict number parsing
// ============================================================================
#include "options.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <stdexcept>

double parse_number(const std::string& text, const std::string& what)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    double value = std::strtod(begin, &end);
    // Underflow to a subnormal is a value near zero, which ngspice does write
    const bool overflow = errno == ERANGE && std::fabs(value) > 1.0;
    if (text.empty() || end == begin || *end != '\0' || overflow || !std::isfinite(value))
        throw std::runtime_error(what + ": not a number: '" + text + "'");
    return value;
}

long parse_integer(const std::string& text, const std::string& what, int base)
{
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    long value = std::strtol(begin, &end, base);
    if (text.empty() || end == begin || *end != '\0' || errno == ERANGE)
        throw std::runtime_error(what + ": not an integer: '" + text + "'");
    return value;
}

Options::Options(int argc, char** argv, const std::vector<std::string>& known)
{
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word.size() < 3 || word.compare(0, 2, "--") != 0)
            throw std::runtime_error("unexpected argument '" + word + "'");
        std::string name = word.substr(2);
        if (std::find(known.begin(), known.end(), name) == known.end())
            throw std::runtime_error("unknown option '" + word + "'");
        if (i + 1 >= argc)
            throw std::runtime_error("option '" + word + "' needs a value");
        values_[name].push_back(argv[++i]);
    }
}

bool Options::has(const std::string& name) const
{
    return values_.count(name) != 0;
}

std::string Options::text(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        throw std::runtime_error("option --" + name + " is required");
    if (found->second.size() > 1)
        throw std::runtime_error("option --" + name + " given more than once");
    return found->second.front();
}

std::string Options::text(const std::string& name, const std::string& fallback) const
{
    return has(name) ? text(name) : fallback;
}

double Options::number(const std::string& name) const
{
    return parse_number(text(name), "--" + name);
}

double Options::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

long Options::integer(const std::string& name) const
{
    return parse_integer(text(name), "--" + name);
}

long Options::integer(const std::string& name, long fallback) const
{
    return has(name) ? integer(name) : fallback;
}

std::vector<std::string> Options::all(const std::string& name) const
{
    auto found = values_.find(name);
    return found == values_.end() ? std::vector<std::string>() : found->second;
}

void print_figure(const std::string& name, double value)
{
    std::printf("%s = %.10g\n", name.c_str(), value);
}

void print_count(const std::string& name, long value)
{
    std::printf("%s = %ld\n", name.c_str(), value);
}
