// ============================================================================
// word_check.cpp : deserialised words against sent bits, fixed alignment
// ============================================================================
#include "options.hpp"
#include "wave.hpp"

#include <fstream>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

std::vector<int> read_bits(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot open " + path);
    std::vector<int> bits;
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream stream(line);
        std::string field;
        if (!(stream >> field))
            continue;
        if (field != "0" && field != "1")
            throw std::runtime_error(path + ": bit " + std::to_string(bits.size()) + " is '" + field + "'");
        bits.push_back(field == "1");
    }
    if (bits.empty())
        throw std::runtime_error(path + ": no bits");
    return bits;
}

std::vector<std::string> split_names(const std::string& text)
{
    std::vector<std::string> names;
    std::istringstream stream(text);
    std::string name;
    while (std::getline(stream, name, ','))
        names.push_back(name);
    return names;
}

int run(int argc, char** argv)
{
    Options options(argc, argv, {"wave", "clock", "bits", "vth", "bits-file", "sample-delay-ps", "first-word",
                                 "expect-words"});
    double threshold = options.number("vth", 0.9);
    double delay = options.number("sample-delay-ps", 2500) * 1e-12;
    long first_word = options.integer("first-word");
    if (first_word < 0)
        throw std::runtime_error("--first-word must be 0 or more");
    auto names = split_names(options.text("bits", "q0,q1,q2,q3,q4,q5,q6,q7"));
    if (names.size() != 8)
        throw std::runtime_error("--bits needs exactly 8 names, q0 first");
    std::vector<int> sent = read_bits(options.text("bits-file"));

    // waveform
    Wave wave = read_wave(options.text("wave"));
    const auto& time = wave.time();
    std::vector<const std::vector<double>*> outputs;
    for (const auto& name : names)
        outputs.push_back(&wave.column(name));
    auto edges = crossings(time, wave.column(options.text("clock", "wclk")), threshold, Edge::rising);

    // compare at the given alignment
    long errors = 0, compared = 0, compared_words = 0;
    for (std::size_t word = 0; static_cast<std::size_t>(first_word) + word < edges.size(); ++word) {
        std::size_t base = 8 * word;
        double when = edges[static_cast<std::size_t>(first_word) + word] + delay;
        if (base >= sent.size() || when > time.back())
            break;
        for (std::size_t bit = 0; bit < 8 && base + bit < sent.size(); ++bit) {
            int received = value_at(time, *outputs[bit], when) > threshold;
            errors += received != sent[base + bit];
            ++compared;
        }
        ++compared_words;
    }

    print_count("errors", errors);
    print_count("bits", compared);
    print_count("words", static_cast<long>(edges.size()));
    if (compared < 8) {
        std::cerr << "word_check: only " << compared << " bits could be compared\n";
        return 1;
    }
    if (options.has("expect-words") && compared_words < options.integer("expect-words")) {
        std::cerr << "word_check: " << compared_words << " words compared, " << options.integer("expect-words")
                  << " expected\n";
        return 1;
    }
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "word_check: " << error.what() << "\n";
        return 1;
    }
}
