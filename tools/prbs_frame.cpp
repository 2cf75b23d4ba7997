// ============================================================================
// prbs_frame.cpp : memory-driver read frame as PWL stimulus
// ============================================================================
#include "options.hpp"
#include "prbs.hpp"

#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace {

class Pwl {
public:
    Pwl(double ramp, double level) : ramp_(ramp), level_(level), points_{{0.0, level}} {}

    // An edge starts at its nominal time, so the 50% point lies half a ramp later.
    void set(double when, double value)
    {
        if (value == level_)
            return;
        if (when > points_.back().first)
            points_.emplace_back(when, level_);
        points_.emplace_back(when + ramp_, value);
        level_ = value;
    }

    void finish(double when)
    {
        if (when > points_.back().first)
            points_.emplace_back(when, level_);
    }

    void write(const std::string& path) const
    {
        std::ofstream file(path);
        for (const auto& point : points_)
            file << format(point.first, point.second) << "\n";
        if (!file)
            throw std::runtime_error("cannot write " + path);
    }

    void write_subckt(std::ostream& out, const std::string& name) const
    {
        out << ".subckt frame_" << name << " out\n";
        out << "Vframe_" << name << " out 0 PWL(\n";
        for (const auto& point : points_)
            out << "+ " << format(point.first, point.second) << "\n";
        out << "+ )\n.ends\n\n";
    }

private:
    static std::string format(double when, double value)
    {
        char text[64];
        std::snprintf(text, sizeof text, "%.9e %.6g", when, value);
        return text;
    }

    double ramp_;
    double level_;
    std::vector<std::pair<double, double>> points_;
};

unsigned seed_option(const Options& options, const std::string& name, unsigned fallback)
{
    if (!options.has(name))
        return fallback;
    long seed = parse_integer(options.text(name), "--" + name, 0);
    if (seed < 1 || seed > 0x7f)
        throw std::runtime_error("--" + name + " must be 1 to 127 (0x01 to 0x7f)");
    return static_cast<unsigned>(seed);
}

struct Lines {
    std::vector<int> victim, neighbour_a, neighbour_b;

    void add(const std::vector<int>& bits, const std::vector<int>& a, const std::vector<int>& b)
    {
        victim.insert(victim.end(), bits.begin(), bits.end());
        neighbour_a.insert(neighbour_a.end(), a.begin(), a.end());
        neighbour_b.insert(neighbour_b.end(), b.begin(), b.end());
    }
};

std::vector<int> runs(const std::vector<std::pair<int, int>>& pieces)
{
    std::vector<int> bits;
    for (auto [level, length] : pieces)
        bits.insert(bits.end(), static_cast<std::size_t>(length), level);
    return bits;
}

std::vector<int> inverted(std::vector<int> bits)
{
    for (int& bit : bits)
        bit ^= 1;
    return bits;
}

// Stress block of 256 bits, repeated to fill the burst
Lines stress_block()
{
    Lines lines;
    const std::vector<int> quiet(64, 0);
    auto alternating = [](int first, int length) {
        std::vector<int> bits;
        for (int k = 0; k < length; ++k)
            bits.push_back((first + k) % 2);
        return bits;
    };

    // long runs with isolated bits, neighbours low
    auto isolated = runs({{0, 15}, {1, 1}, {0, 15}, {1, 15}, {0, 1}, {1, 15}, {0, 2}});
    lines.add(isolated, quiet, quiet);

    // victim holds while both neighbours toggle in phase
    auto held = runs({{1, 32}, {0, 32}});
    lines.add(held, alternating(0, 64), alternating(0, 64));

    // neighbours against every victim edge: 1010, isolated bits, PRBS7
    auto against = alternating(1, 16);
    auto lone = runs({{0, 15}, {1, 1}, {0, 1}, {1, 15}});
    auto prbs = prbs7_bits(0x7f, 48);
    against.insert(against.end(), lone.begin(), lone.end());
    against.insert(against.end(), prbs.begin(), prbs.end());
    lines.add(against, inverted(against), inverted(against));

    // 1010, neighbours low
    lines.add(alternating(1, 32), quiet, quiet);
    return lines;
}

long count_option(const Options& options, const std::string& name, long fallback, long minimum)
{
    long value = options.integer(name, fallback);
    if (value < minimum)
        throw std::runtime_error("--" + name + " must be at least " + std::to_string(minimum));
    return value;
}

int run(int argc, char** argv)
{
    Options options(argc, argv, {"ui-ps", "edge-ps", "swing", "static-pre", "static-post", "toggle-pre",
                                 "toggle-post", "words", "seed", "seed-a", "seed-b", "marker", "start-ps",
                                 "pattern", "out-dir"});

    // frame settings
    double ui = options.number("ui-ps", 625) * 1e-12;
    double ramp = options.number("edge-ps", 80) * 1e-12 / 0.6;
    double swing = options.number("swing", 0.4);
    double start = options.number("start-ps", 0) * 1e-12;
    long static_pre = count_option(options, "static-pre", 12, 0);
    long static_post = count_option(options, "static-post", 12, 0);
    long toggle_pre = count_option(options, "toggle-pre", 4, 0);
    long toggle_post = count_option(options, "toggle-post", 4, 0);
    long words = count_option(options, "words", 16, 1);
    unsigned seed = seed_option(options, "seed", 0x7f);
    unsigned seed_a = seed_option(options, "seed-a", 0x35);
    unsigned seed_b = seed_option(options, "seed-b", 0x4b);
    std::string pattern = options.text("pattern", "prbs");
    std::string directory = options.text("out-dir");
    if (pattern != "prbs" && pattern != "stress")
        throw std::runtime_error("--pattern must be prbs or stress");
    if (pattern == "stress" && options.has("marker"))
        throw std::runtime_error("--marker goes with the prbs pattern only");
    if (!(ui > 0) || !(ramp > 0) || !(ramp < ui))
        throw std::runtime_error("need 0 < edge-ps / 0.6 < ui-ps");
    if (!(swing > 0) || start < 0)
        throw std::runtime_error("need swing > 0 and start-ps >= 0");

    // burst bits
    std::size_t count = static_cast<std::size_t>(16 * words);
    std::vector<int> victim = prbs7_bits(seed, count);
    std::vector<int> neighbour_a = prbs7_bits(seed_a, count);
    std::vector<int> neighbour_b = prbs7_bits(seed_b, count);
    if (pattern == "stress") {
        Lines block = stress_block();
        std::size_t period = block.victim.size();
        for (std::size_t k = 0; k < count; ++k) {
            victim[k] = block.victim[k % period];
            neighbour_a[k] = block.neighbour_a[k % period];
            neighbour_b[k] = block.neighbour_b[k % period];
        }
    }
    if (options.has("marker")) {
        long marker = parse_integer(options.text("marker"), "--marker", 16);
        if (marker < 0 || marker > 0xffff)
            throw std::runtime_error("--marker must be 0 to ffff");
        for (int i = 0; i < 16; ++i)
            victim[static_cast<std::size_t>(i)] = static_cast<int>((marker >> (15 - i)) & 1);
    }

    // edge times
    double cycle = 2 * ui;
    double first_toggle = start + static_cast<double>(static_pre) * cycle;
    auto edge = [&](long index) { return first_toggle + static_cast<double>(index) * ui; };
    long burst_edge = 2 * toggle_pre;
    long toggle_edges = 2 * toggle_pre + static_cast<long>(count) + 2 * toggle_post;
    double frame_end = edge(toggle_edges) + static_cast<double>(static_post) * cycle;

    // waveforms
    Pwl strobe_true(ramp, 0), strobe_complement(ramp, swing), release(ramp, 0);
    for (long j = 0; j <= toggle_edges; ++j) {
        double level = (j % 2 == 0 && j < toggle_edges) ? swing : 0;
        strobe_true.set(edge(j), level);
        strobe_complement.set(edge(j), swing - level);
    }
    auto data = [&](const std::vector<int>& bits) {
        Pwl wave(ramp, 0);
        for (std::size_t k = 0; k < bits.size(); ++k)
            wave.set(edge(burst_edge + static_cast<long>(k)), bits[k] * swing);
        wave.set(edge(burst_edge + static_cast<long>(bits.size())), 0);
        return wave;
    };
    Pwl dq = data(victim), nbr_a = data(neighbour_a), nbr_b = data(neighbour_b);
    release.set(frame_end, 1);

    // files
    std::filesystem::create_directories(directory);
    std::vector<std::pair<std::string, Pwl*>> signals = {
        {"dq", &dq}, {"nbr_a", &nbr_a}, {"nbr_b", &nbr_b},
        {"dqs_t", &strobe_true}, {"dqs_c", &strobe_complement}, {"release", &release}};
    std::ofstream include(directory + "/frame.spice");
    include << "* " << std::string(76, '=') << "\n* frame.spice : generated read frame sources\n* "
            << std::string(76, '=') << "\n\n";
    for (auto& signal : signals) {
        signal.second->finish(frame_end + ramp);
        signal.second->write(directory + "/" + signal.first + ".pwl");
        signal.second->write_subckt(include, signal.first);
    }
    if (!include)
        throw std::runtime_error("cannot write " + directory + "/frame.spice");
    std::ofstream bit_file(directory + "/bits.txt");
    for (int bit : victim)
        bit_file << bit << "\n";
    if (!bit_file)
        throw std::runtime_error("cannot write " + directory + "/bits.txt");

    print_count("bits", static_cast<long>(count));
    print_figure("burst_start_s", edge(burst_edge));
    print_figure("first_toggle_s", first_toggle);
    print_figure("frame_end_s", frame_end);
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "prbs_frame: " << error.what() << "\n";
        return 1;
    }
}
