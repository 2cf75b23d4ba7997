// ============================================================================
// run_tests.cpp : known-answer tests of the measurement programs
// ============================================================================
#include "prbs.hpp"
#include "wave.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace {

std::string bin, scratch, cases;
int passed = 0, failed = 0;

// ============================================================================
// Checking and running
// ============================================================================

void check(const std::string& name, bool condition, const std::string& detail = "")
{
    ++(condition ? passed : failed);
    std::printf("%s %s", condition ? "pass" : "FAIL", name.c_str());
    if (!condition && !detail.empty())
        std::printf("  (%s)", detail.c_str());
    std::printf("\n");
}

struct Run {
    int status = -1;
    bool clean = true;
    std::string error;
    std::map<std::string, double> figures;

    double figure(const std::string& name) const
    {
        auto found = figures.find(name);
        return found == figures.end() ? std::nan("") : found->second;
    }
};

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// Every stdout line must be a figure, because the benches parse stdout as such.
Run run(const std::string& program, const std::string& arguments)
{
    Run result;
    std::string error_path = scratch + "/stderr.txt";
    std::string command = bin + "/" + program + " " + arguments + " 2>" + error_path;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return result;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe)) {
        char name[256];
        double value;
        char tail;
        if (std::sscanf(buffer, "%255s = %lf %c", name, &value, &tail) == 2)
            result.figures[name] = value;
        else
            result.clean = false;
    }
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.error = read_text(error_path);
    return result;
}

void expect(const std::string& name, const Run& result, const std::map<std::string, double>& figures,
            double tolerance)
{
    bool good = result.status == 0 && result.clean;
    std::string detail = "status " + std::to_string(result.status) + " " + result.error;
    for (const auto& [figure, value] : figures) {
        double got = result.figure(figure);
        if (!(std::fabs(got - value) <= tolerance)) {
            good = false;
            detail += figure + " = " + std::to_string(got) + " not " + std::to_string(value) + "; ";
        }
    }
    check(name, good, detail);
}

void expect_failure(const std::string& name, const Run& result)
{
    check(name, result.status != 0 && !result.error.empty(), "status " + std::to_string(result.status));
}

// ============================================================================
// Synthetic waveforms
// ============================================================================

// Each step is a linear ramp centred on its time, so a crossing at the middle
// level falls exactly on that time.
struct Signal {
    std::string name;
    double initial;
    std::vector<std::pair<double, double>> steps;
};

double level_at(const Signal& signal, double when, double ramp)
{
    double level = signal.initial;
    for (const auto& [time, value] : signal.steps) {
        if (when <= time - ramp / 2)
            break;
        if (when >= time + ramp / 2) {
            level = value;
            continue;
        }
        return level + (value - level) * (when - (time - ramp / 2)) / ramp;
    }
    return level;
}

void write_wave(const std::string& path, const std::vector<Signal>& signals, double start, double end, double ramp)
{
    std::vector<double> times = {start, end};
    for (const auto& signal : signals)
        for (const auto& step : signal.steps)
            for (double when : {step.first - ramp / 2, step.first + ramp / 2})
                if (when > start && when < end)
                    times.push_back(when);
    std::sort(times.begin(), times.end());
    times.erase(std::unique(times.begin(), times.end()), times.end());

    std::ofstream file(path);
    file << "time";
    for (const auto& signal : signals)
        file << " " << signal.name;
    file << "\n";
    char text[64];
    for (double when : times) {
        std::snprintf(text, sizeof text, "%.15e", when);
        file << text;
        for (const auto& signal : signals) {
            std::snprintf(text, sizeof text, " %.15e", level_at(signal, when, ramp));
            file << text;
        }
        file << "\n";
    }
}

std::vector<std::vector<double>> read_pairs(const std::string& path)
{
    std::vector<std::vector<double>> columns(2);
    std::ifstream file(path);
    double when, value;
    while (file >> when >> value) {
        columns[0].push_back(when);
        columns[1].push_back(value);
    }
    return columns;
}

std::vector<int> read_bit_file(const std::string& path)
{
    std::vector<int> bits;
    std::ifstream file(path);
    int bit;
    while (file >> bit)
        bits.push_back(bit);
    return bits;
}

bool near(double a, double b, double tolerance)
{
    return std::fabs(a - b) <= tolerance;
}

// ============================================================================
// PRBS7
// ============================================================================

void test_prbs()
{
    check("prbs7 first bits, seed 0x7f", prbs7_bits(0x7f, 14) == std::vector<int>{0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1});
    check("prbs7 first bits, seed 0x01", prbs7_bits(0x01, 7) == std::vector<int>{0, 0, 0, 0, 0, 1, 1});

    for (unsigned seed : {0x01u, 0x35u, 0x7fu}) {
        Prbs7 generator(seed);
        int period = 0;
        do {
            generator.next();
            ++period;
        } while (generator.state() != seed && period < 1000);
        auto bits = prbs7_bits(seed, 254);
        bool repeats = true, recurrence = true;
        for (std::size_t i = 0; i < 127; ++i)
            repeats = repeats && bits[i] == bits[i + 127];
        for (std::size_t i = 7; i < bits.size(); ++i)
            recurrence = recurrence && bits[i] == (bits[i - 6] ^ bits[i - 7]);
        long ones = std::count(bits.begin(), bits.begin() + 127, 1);
        std::string label = " seed " + std::to_string(seed);
        check("prbs7 period 127" + label, period == 127 && repeats, std::to_string(period));
        check("prbs7 64 ones a period" + label, ones == 64, std::to_string(ones));
        check("prbs7 b[n] = b[n-6] xor b[n-7]" + label, recurrence);
    }

    for (unsigned seed : {0u, 128u}) {
        bool thrown = false;
        try {
            Prbs7 generator(seed);
        } catch (const std::exception&) {
            thrown = true;
        }
        check("prbs7 rejects seed " + std::to_string(seed), thrown);
    }
}

// ============================================================================
// prbs_frame
// ============================================================================

void test_frame()
{
    std::string directory = scratch + "/frame";
    Run result = run("prbs_frame", "--words 2 --start-ps 1000 --marker a5c3 --seed 0x7f --seed-a 0x35 --seed-b 0x4b "
                                   "--out-dir " + directory);
    expect("prbs_frame figures", result,
           {{"bits", 32}, {"first_toggle_s", 16e-9}, {"burst_start_s", 21e-9}, {"frame_end_s", 61e-9}}, 1e-15);

    // bits
    auto bits = read_bit_file(directory + "/bits.txt");
    auto sequence = prbs7_bits(0x7f, 32);
    std::vector<int> expected = {1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 0, 1, 1};
    expected.insert(expected.end(), sequence.begin() + 16, sequence.end());
    check("prbs_frame marker then PRBS7 in bits.txt", bits == expected);

    // strobe
    double ui = 625e-12, ramp = 80e-12 / 0.6, first = 16e-9, swing = 0.4;
    auto edge = [&](int j) { return first + j * ui; };
    auto dq = read_pairs(directory + "/dq.pwl");
    auto strobe_true = read_pairs(directory + "/dqs_t.pwl");
    auto strobe_complement = read_pairs(directory + "/dqs_c.pwl");
    auto at = [&](const std::vector<std::vector<double>>& pwl, double when) {
        return value_at(pwl[0], pwl[1], std::min(when, pwl[0].back()));
    };
    bool toggles = near(at(strobe_true, first - 1e-12), 0, 1e-9);
    for (int j = 0; j <= 48; ++j)
        toggles = toggles && near(at(strobe_true, edge(j) + ramp + 1e-12), (j % 2 == 0 && j < 48) ? swing : 0, 1e-9);
    check("prbs_frame DQS_t rises first, toggles 48 UI, ends low", toggles);

    bool complementary = true;
    for (double when = 0; when < 61.2e-9; when += 7e-12)
        complementary = complementary && near(at(strobe_true, when) + at(strobe_complement, when), swing, 1e-9);
    check("prbs_frame DQS_c is the complement", complementary);

    auto rise = crossings(strobe_true[0], strobe_true[1], 0.2 * swing, Edge::rising);
    auto rise80 = crossings(strobe_true[0], strobe_true[1], 0.8 * swing, Edge::rising);
    auto middle = crossings(strobe_true[0], strobe_true[1], 0.5 * swing, Edge::rising);
    check("prbs_frame 80 ps edge 20 to 80 percent", !rise.empty() && near(rise80[0] - rise[0], 80e-12, 1e-14));
    check("prbs_frame first strobe 50 percent point", near(middle[0], first + ramp / 2, 1e-14));

    // data
    bool placed = true;
    for (int j = 0; j < 48; ++j) {
        int bit = (j >= 8 && j < 40) ? bits[static_cast<std::size_t>(j - 8)] : 0;
        placed = placed && near(at(dq, edge(j) + ramp + 1e-12), bit * swing, 1e-9);
    }
    check("prbs_frame DQ bit k at strobe edge 8 + k, low around", placed);

    bool aligned = true;
    auto data_edges = crossings(dq[0], dq[1], 0.5 * swing, Edge::both);
    for (double when : data_edges) {
        double index = (when - first - ramp / 2) / ui;
        aligned = aligned && near(index, std::round(index), 1e-4);
    }
    check("prbs_frame DQ edges on strobe edges", aligned && data_edges.size() > 8);

    for (auto [name, seed] : {std::pair<std::string, unsigned>{"nbr_a", 0x35}, {"nbr_b", 0x4b}}) {
        auto neighbour = read_pairs(directory + "/" + name + ".pwl");
        auto expected_bits = prbs7_bits(seed, 32);
        bool good = near(at(neighbour, edge(7) + ramp + 1e-12), 0, 1e-9) && near(at(neighbour, edge(40) + ramp + 1e-12), 0, 1e-9);
        for (int k = 0; k < 32; ++k)
            good = good && near(at(neighbour, edge(8 + k) + ramp + 1e-12), expected_bits[static_cast<std::size_t>(k)] * swing, 1e-9);
        check("prbs_frame " + name + " carries PRBS7 of its seed", good);
    }

    auto release = read_pairs(directory + "/release.pwl");
    check("prbs_frame release opens after the static postamble",
          near(at(release, 61e-9 - 1e-12), 0, 1e-9) && near(at(release, 61e-9 + ramp), 1, 1e-9)
              && near(at(strobe_complement, 61e-9), swing, 1e-9));

    Run plain = run("prbs_frame", "--words 2 --out-dir " + scratch + "/plain");
    check("prbs_frame without marker sends PRBS7",
          plain.status == 0 && read_bit_file(scratch + "/plain/bits.txt") == prbs7_bits(0x7f, 32));

    // ngspice reads the generated sources
    std::ofstream deck(directory + "/check.sp");
    deck << "generated frame read back\n.include frame.spice\nXdq dq frame_dq\nXdqs dqs_t frame_dqs_t\n"
            "Rdq dq 0 1k\nRdqs dqs_t 0 1k\n.control\nset wr_singlescale\nset wr_vecnames\ntran 5p 62n\n"
            "wrdata frame_wave.txt v(dq) v(dqs_t)\n.endc\n.end\n";
    deck.close();
    int status = std::system(("cd " + directory + " && ngspice -b check.sp > ngspice.log 2>&1").c_str());
    check("ngspice runs the frame deck", status == 0);
    std::string eye = "--wave " + directory + "/frame_wave.txt --vth 0.2 --from-s 16e-9 --to-s 46e-9 --signal ";
    double centre = (ramp / 2 + ui / 2) * 1e12;
    expect("ngspice DQ eye is one UI, centred half a UI after the edge", run("eye_width", eye + "'v(dq)'"),
           {{"eye_width_ps", 625}, {"eye_centre_ps", centre}}, 0.5);
    expect("ngspice DQS_t crossings in phase with DQ", run("eye_width", eye + "'v(dqs_t)'"),
           {{"eye_width_ps", 625}, {"eye_centre_ps", centre}, {"crossings", 48}}, 0.5);

    // refusals
    std::string out = " --out-dir " + scratch + "/refused";
    expect_failure("prbs_frame refuses seed 0", run("prbs_frame", "--seed 0" + out));
    expect_failure("prbs_frame refuses seed 200", run("prbs_frame", "--seed-a 200" + out));
    expect_failure("prbs_frame refuses a 17-bit marker", run("prbs_frame", "--marker 1ffff" + out));
    expect_failure("prbs_frame refuses a garbled marker", run("prbs_frame", "--marker zz" + out));
    expect_failure("prbs_frame refuses a ramp longer than a UI", run("prbs_frame", "--edge-ps 400" + out));
    expect_failure("prbs_frame refuses zero words", run("prbs_frame", "--words 0" + out));
    expect_failure("prbs_frame refuses an unknown option", run("prbs_frame", "--wordz 2" + out));
    expect_failure("prbs_frame needs --out-dir", run("prbs_frame", "--words 2"));
}

// ============================================================================
// word_check
// ============================================================================

struct WordFile {
    std::vector<std::vector<int>> words;
    double end = 180e-9;
    bool reversed = false;
};

// Words are loaded 0.5 ns after each wclk rising edge at 10 ns + n * 5 ns.
void write_words(const std::string& path, const WordFile& setup)
{
    std::vector<Signal> signals;
    Signal clock{"v(wclk)", 0, {}};
    for (std::size_t n = 0; n < setup.words.size(); ++n) {
        clock.steps.push_back({10e-9 + n * 5e-9, 1.8});
        clock.steps.push_back({12.5e-9 + n * 5e-9, 0});
    }
    signals.push_back(clock);
    for (int bit = 0; bit < 8; ++bit) {
        Signal output{"v(q" + std::to_string(bit) + ")", 0, {}};
        for (std::size_t n = 0; n < setup.words.size(); ++n)
            output.steps.push_back({10.5e-9 + n * 5e-9, 1.8 * setup.words[n][static_cast<std::size_t>(setup.reversed ? 7 - bit : bit)]});
        signals.push_back(output);
    }
    write_wave(path, signals, 0, setup.end, 50e-12);
}

void test_words()
{
    auto sent = prbs7_bits(0x7f, 256);
    std::string bits_path = scratch + "/sent.txt";
    std::ofstream bits_file(bits_path);
    for (int bit : sent)
        bits_file << bit << "\n";
    bits_file.close();

    WordFile good;
    good.words = {std::vector<int>(8, 1), std::vector<int>(8, 1)};
    for (std::size_t n = 0; n < 32; ++n)
        good.words.emplace_back(sent.begin() + 8 * n, sent.begin() + 8 * n + 8);
    std::string names = "--clock 'v(wclk)' --bits 'v(q0),v(q1),v(q2),v(q3),v(q4),v(q5),v(q6),v(q7)' --bits-file " + bits_path;
    auto check_file = [&](const WordFile& setup, const std::string& tag, const std::string& more) {
        std::string path = scratch + "/words_" + tag + ".txt";
        write_words(path, setup);
        return run("word_check", "--wave " + path + " " + names + " " + more);
    };

    expect("word_check clean stream", check_file(good, "good", "--first-word 2 --expect-words 32"),
           {{"errors", 0}, {"bits", 256}, {"words", 34}}, 0);

    WordFile flipped = good;
    flipped.words[2 + 12][4] ^= 1;
    expect("word_check one flipped bit gives 1 error", check_file(flipped, "flip", "--first-word 2"),
           {{"errors", 1}, {"bits", 256}}, 0);

    WordFile swapped = good;
    std::swap(swapped.words[2 + 5], swapped.words[2 + 6]);
    int distance = 0;
    for (int bit = 0; bit < 8; ++bit)
        distance += good.words[7][static_cast<std::size_t>(bit)] != good.words[8][static_cast<std::size_t>(bit)];
    Run out_of_order = check_file(swapped, "swap", "--first-word 2");
    expect("word_check two words out of order", out_of_order, {{"errors", 2 * distance}}, 0);
    check("word_check swapped words differ", distance > 0);

    Run late = run("word_check", "--wave " + scratch + "/words_good.txt " + names + " --first-word 3");
    Run early = run("word_check", "--wave " + scratch + "/words_good.txt " + names + " --first-word 1");
    check("word_check alignment one word late gives many errors", late.figure("errors") >= 64 && late.figure("bits") == 248,
          std::to_string(late.figure("errors")));
    check("word_check alignment one word early gives many errors", early.figure("errors") >= 64,
          std::to_string(early.figure("errors")));

    WordFile reversed = good;
    reversed.reversed = true;
    Run backwards = check_file(reversed, "reversed", "--first-word 2");
    check("word_check q7 taken as earliest gives many errors", backwards.figure("errors") >= 64,
          std::to_string(backwards.figure("errors")));

    Run soon = run("word_check", "--wave " + scratch + "/words_good.txt " + names + " --first-word 2 --sample-delay-ps 300");
    check("word_check sampling before the load gives many errors", soon.figure("errors") >= 64,
          std::to_string(soon.figure("errors")));

    Run prompt = run("word_check", "--wave " + scratch + "/words_good.txt " + names + " --first-word 2 --sample-delay-ps 600");
    expect("word_check sampling just after the load", prompt, {{"errors", 0}, {"bits", 256}}, 0);

    WordFile cut = good;
    cut.end = 73e-9;
    expect("word_check truncated run compares what it holds", check_file(cut, "cut", "--first-word 2"),
           {{"errors", 0}, {"bits", 88}, {"words", 13}}, 0);
    expect_failure("word_check truncated run short of --expect-words",
                   run("word_check", "--wave " + scratch + "/words_cut.txt " + names + " --first-word 2 --expect-words 32"));

    std::string wave = "--wave " + scratch + "/words_good.txt ";
    expect_failure("word_check no word at the alignment", run("word_check", wave + names + " --first-word 40"));
    expect_failure("word_check missing clock column",
                   run("word_check", wave + "--clock 'v(nope)' --bits-file " + bits_path + " --first-word 2"));
    expect_failure("word_check seven bit names",
                   run("word_check", wave + "--clock 'v(wclk)' --bits 'v(q0),v(q1),v(q2),v(q3),v(q4),v(q5),v(q6)' "
                                            "--bits-file " + bits_path + " --first-word 2"));
    expect_failure("word_check garbled bits file",
                   run("word_check", wave + "--clock 'v(wclk)' --bits-file " + cases + "/bits_bad.txt --first-word 2"));
    expect_failure("word_check missing wave file",
                   run("word_check", "--wave " + scratch + "/none.txt " + names + " --first-word 2"));
    expect_failure("word_check needs --first-word", run("word_check", wave + names));
}

// ============================================================================
// eye_width
// ============================================================================

// A toggling signal with crossings at T0 + m * UI + phase for every phase given.
std::string write_eye(const std::string& tag, const std::vector<double>& phases, int intervals, double ui = 625e-12)
{
    Signal data{"v(d)", 0, {}};
    std::vector<double> times;
    for (int m = 0; m < intervals; ++m)
        for (double phase : phases)
            times.push_back(10e-9 + m * ui + phase);
    std::sort(times.begin(), times.end());
    double level = 0;
    for (double when : times) {
        level = 1.8 - level;
        data.steps.push_back({when, level});
    }
    std::string path = scratch + "/eye_" + tag + ".txt";
    write_wave(path, {data}, 0, 40e-9, 4e-12);
    return path;
}

void test_eye()
{
    std::string window = " --signal 'v(d)' --ui-ps 625 --vth 0.9 --from-s 10e-9 --to-s 35e-9";

    // jitter of +/-50 ps around a phase of 100 ps
    std::vector<double> jitter = {0, 50e-12, -50e-12, 20e-12, -30e-12, 50e-12, -50e-12, 10e-12};
    Signal data{"v(d)", 0, {}};
    double level = 0;
    for (int m = -2; m < 40; ++m) {
        double offset = m < 0 ? 200e-12 : jitter[static_cast<std::size_t>(m) % jitter.size()];
        level = 1.8 - level;
        data.steps.push_back({10e-9 + m * 625e-12 + 100e-12 + offset, level});
    }
    write_wave(scratch + "/eye_jitter.txt", {data}, 0, 40e-9, 4e-12);
    expect("eye_width +/-50 ps jitter gives 525 ps", run("eye_width", "--wave " + scratch + "/eye_jitter.txt" + window),
           {{"eye_width_ps", 525}, {"eye_width_ui", 0.84}, {"crossings", 40}, {"eye_centre_ps", 412.5}}, 1e-3);

    // largest gap first, last and across the wrap
    expect("eye_width largest gap first",
           run("eye_width", "--wave " + write_eye("first", {5e-12, 400e-12, 410e-12}, 8) + window),
           {{"eye_width_ps", 395}, {"eye_centre_ps", 202.5}, {"crossings", 24}}, 1e-3);
    expect("eye_width largest gap last",
           run("eye_width", "--wave " + write_eye("last", {5e-12, 15e-12, 410e-12}, 8) + window),
           {{"eye_width_ps", 395}, {"eye_centre_ps", 212.5}}, 1e-3);
    expect("eye_width largest gap across the wrap",
           run("eye_width", "--wave " + write_eye("wrap", {300e-12, 310e-12, 320e-12}, 8) + window),
           {{"eye_width_ps", 605}, {"eye_centre_ps", 622.5}}, 1e-3);

    expect("eye_width 0.8 Gb/s unit interval",
           run("eye_width", "--wave " + write_eye("half", {50e-12, 150e-12}, 16, 1250e-12) +
                                " --signal 'v(d)' --ui-ps 1250 --vth 0.9 --from-s 10e-9 --to-s 35e-9"),
           {{"eye_width_ps", 1150}, {"eye_width_ui", 0.92}, {"eye_centre_ps", 725}}, 1e-3);

    // sampling clocks: one 30 ps late and one 50 ps early of the centre at 412.5 ps
    {
        Signal data{"v(d)", 0, {}}, late{"v(ca)", 0, {}}, early{"v(cb)", 0, {}}, stopped{"v(cz)", 0, {{20e-9, 1.8}}};
        double level = 0, late_level = 0, early_level = 0;
        for (int m = 0; m < 40; ++m) {
            level = 1.8 - level;
            data.steps.push_back({10e-9 + m * 625e-12 + 100e-12, level});
            late_level = 1.8 - late_level;
            late.steps.push_back({10e-9 + m * 625e-12 + 442.5e-12, late_level});
            early_level = 1.8 - early_level;
            early.steps.push_back({10e-9 + m * 625e-12 + 362.5e-12, early_level});
        }
        std::string path = scratch + "/eye_clocks.txt";
        write_wave(path, {data, late, early, stopped}, 0, 40e-9, 4e-12);
        std::string base = "--wave " + path + window;
        expect("eye_width clock 30 ps late", run("eye_width", base + " --clock 'v(ca)'"),
               {{"sample_offset_ps", 30}, {"sample_offset_0_ps", 30}, {"sample_left_ps", 342.5},
                {"sample_right_ps", 282.5}}, 0.05);
        expect("eye_width worst clock is the early one, late first", run("eye_width", base + " --clock 'v(ca),v(cb)'"),
               {{"sample_offset_ps", -50}, {"sample_offset_0_ps", 30}, {"sample_offset_1_ps", -50},
                {"sample_left_ps", 262.5}, {"sample_right_ps", 282.5}}, 0.05);
        expect("eye_width worst clock is the early one, early first", run("eye_width", base + " --clock 'v(cb),v(ca)'"),
               {{"sample_offset_ps", -50}, {"sample_offset_0_ps", -50}, {"sample_offset_1_ps", 30}}, 0.05);
        expect_failure("eye_width missing clock", run("eye_width", base + " --clock 'v(cc)'"));
        expect_failure("eye_width clock with one edge", run("eye_width", base + " --clock 'v(ca),v(cz)'"));
    }

    expect_failure("eye_width fewer than 8 crossings",
                   run("eye_width", "--wave " + scratch + "/eye_jitter.txt --signal 'v(d)' --from-s 10e-9 --to-s 12.5e-9"));
    expect_failure("eye_width 3 crossings in an ngspice file",
                   run("eye_width", "--wave " + cases + "/ngspice_wrdata.txt --signal 'v(a)' --from-s 0 --to-s 4e-9"));
    expect_failure("eye_width missing signal",
                   run("eye_width", "--wave " + scratch + "/eye_jitter.txt --signal 'v(e)' --from-s 10e-9 --to-s 35e-9"));
    expect_failure("eye_width empty window",
                   run("eye_width", "--wave " + scratch + "/eye_jitter.txt --signal 'v(d)' --from-s 35e-9 --to-s 10e-9"));
    expect_failure("eye_width garbled number in --vth",
                   run("eye_width", "--wave " + scratch + "/eye_jitter.txt" + window + " --vth 0.9x"));
}

// ============================================================================
// energy
// ============================================================================

void test_energy()
{
    std::string path = scratch + "/energy.txt";
    std::ofstream file(path);
    file << "time i(vdd_dq) i(vdd_dqs) i(vdd_ramp) i(vdd_reverse)\n";
    for (int row = 0; row <= 100; ++row) {
        double when = row * 0.1e-9;
        file << when << " -2e-3 -8e-3 " << -1e-3 * when / 1e-9 << " 2e-3\n";
    }
    file.close();

    std::string wave = "--wave " + path;
    expect("energy constant currents with a strobe share",
           run("energy", wave + " --supply 'i(vdd_dq):1.8:1' --supply 'i(vdd_dqs):1.8:0.125' --from-s 2e-9 --to-s 8e-9 --bits 10"),
           {{"energy_pj_per_bit", 3.24}, {"power_mw", 5.4}, {"power_0_mw", 3.6}, {"power_1_mw", 14.4}}, 1e-9);
    expect("energy ramp current, window between rows",
           run("energy", wave + " --supply 'i(vdd_ramp):1.8:1' --from-s 2.05e-9 --to-s 7.95e-9 --bits 4"),
           {{"energy_pj_per_bit", 13.275}, {"power_mw", 9}}, 1e-9);
    expect("energy source absorbing current counts negative",
           run("energy", wave + " --supply 'i(vdd_reverse):1.8:1' --from-s 0 --to-s 10e-9 --bits 10"),
           {{"power_0_mw", -3.6}}, 1e-9);
    expect("energy from an ngspice file",
           run("energy", "--wave " + cases + "/ngspice_wrdata.txt --supply 'i(vdd):1.8:1' --from-s 0.5e-9 --to-s 3.5e-9 --bits 3"),
           {{"energy_pj_per_bit", 3.24}, {"power_mw", 3.24}}, 1e-6);

    std::string supply = " --supply 'i(vdd_dq):1.8:1' ";
    expect_failure("energy window past the end", run("energy", wave + supply + "--from-s 2e-9 --to-s 11e-9 --bits 10"));
    expect_failure("energy window before the start", run("energy", wave + supply + "--from-s -1e-9 --to-s 8e-9 --bits 10"));
    expect_failure("energy zero bits", run("energy", wave + supply + "--from-s 2e-9 --to-s 8e-9 --bits 0"));
    expect_failure("energy negative bits", run("energy", wave + supply + "--from-s 2e-9 --to-s 8e-9 --bits -4"));
    expect_failure("energy garbled supply volts",
                   run("energy", wave + " --supply 'i(vdd_dq):abc:1' --from-s 2e-9 --to-s 8e-9 --bits 10"));
    expect_failure("energy supply without volts",
                   run("energy", wave + " --supply 'i(vdd_dq)' --from-s 2e-9 --to-s 8e-9 --bits 10"));
    expect_failure("energy missing column",
                   run("energy", wave + " --supply 'i(vdd_io):1.8:1' --from-s 2e-9 --to-s 8e-9 --bits 10"));
}

// ============================================================================
// Broken input files
// ============================================================================

void test_broken_files()
{
    for (std::string name : {"garbled", "short_row", "one_row", "time_backwards", "no_header", "missing"}) {
        std::string arguments = "--wave " + cases + "/" + name + ".txt --supply 'i(vdd):1.8:1' --from-s 0 --to-s 1e-9 --bits 1";
        expect_failure("energy refuses " + name + ".txt", run("energy", arguments));
    }

    expect("energy reads a repeated time point",
           run("energy", "--wave " + cases + "/time_repeated.txt --supply 'i(vdd):1.8:1' --from-s 0 --to-s 3e-9 --bits 3"),
           {{"energy_pj_per_bit", 1.8}}, 1e-9);

    // cut inside the last field, so every row still has four numbers
    std::string text = read_text(cases + "/ngspice_wrdata.txt");
    std::ofstream cut(scratch + "/cut_row.txt");
    cut << text.substr(0, text.find("-1.80000000e-03", text.size() / 2) + 4);
    cut.close();
    expect_failure("energy refuses a file cut inside a number",
                   run("energy", "--wave " + scratch + "/cut_row.txt --supply 'i(vdd):1.8:1' --from-s 0 --to-s 1e-9 --bits 1"));
    expect_failure("eye_width refuses short_row.txt",
                   run("eye_width", "--wave " + cases + "/short_row.txt --signal 'v(a)' --from-s 0 --to-s 3e-9"));
}

}

// ============================================================================
// Difference window
// ============================================================================

// pad is the data with 133 ps ramps centred on each edge, dly = pad - diff,
// where diff carries a triangle of a chosen height 50 ps after each edge and
// one bump of a chosen height in the middle of each hold.
// With trip > 0, a column v(out) switches 1.8 V in 20 ps, crossing 0.9 V
// out_rise after the difference passes +trip and out_fall after it passes
// -trip, each plus slope times the log of the edge's overdrive in mV (peak
// less trip).
void write_difference(const std::string& path, const std::vector<int>& bits, double start, double delay,
                      const std::vector<double>& peaks, const std::vector<double>& holds,
                      double trip = 0, double out_rise = 0, double out_fall = 0, double rise_slope = 0,
                      double fall_slope = 0)
{
    const double ui = 625e-12, ramp = 80e-12 / 0.6, swing = 0.4;
    std::vector<double> edges;
    std::vector<int> up;
    int previous = 0;
    for (std::size_t k = 0; k < bits.size(); ++k) {
        if (bits[k] != previous) {
            edges.push_back(start + k * ui + ramp / 2 + delay);
            up.push_back(bits[k]);
        }
        previous = bits[k];
    }
    std::vector<double> flips;
    for (std::size_t e = 0; e < edges.size(); ++e)
        flips.push_back(edges[e] - 50e-12 + trip / peaks[e] * 100e-12 + (up[e] ? out_rise : out_fall) +
                        (up[e] ? rise_slope : fall_slope) * std::log((peaks[e] - trip) * 1e3));
    std::ofstream file(path);
    file << (trip > 0 ? "time v(pad) v(dly) v(out)\n" : "time v(pad) v(dly)\n");
    char text[128];
    const long rows = std::lround((bits.size() + 2) * ui / 1e-12) + 1000;
    for (long row = 0; row < rows; ++row) {
        const double when = start - 1e-9 + row * 1e-12;
        double pad = 0, diff = 0;
        for (std::size_t e = 0; e < edges.size(); ++e) {
            double level = up[e] ? swing : 0;
            double before = up[e] ? 0 : swing;
            if (when >= edges[e] + ramp / 2)
                pad = level;
            else if (when > edges[e] - ramp / 2)
                pad = before + (level - before) * (when - (edges[e] - ramp / 2)) / ramp;
            double sign = up[e] ? 1 : -1;
            diff += sign * peaks[e] * std::max(0.0, 1 - std::fabs(when - edges[e] - 50e-12) / 100e-12);
            double next = e + 1 < edges.size() ? edges[e + 1] : start + bits.size() * ui + delay;
            double middle = (edges[e] + next) / 2;
            diff -= sign * holds[e] * std::max(0.0, 1 - std::fabs(when - middle) / 60e-12);
        }
        if (trip > 0) {
            double out = 0;
            for (std::size_t e = 0; e < flips.size(); ++e) {
                double share = std::clamp((when - flips[e]) / 20e-12 + 0.5, 0.0, 1.0);
                if (when > flips[e] - 10e-12)
                    out = up[e] ? 1.8 * share : 1.8 * (1 - share);
            }
            std::snprintf(text, sizeof text, "%.15e %.15e %.15e %.15e\n", when, pad, pad - diff, out);
        } else {
            std::snprintf(text, sizeof text, "%.15e %.15e %.15e\n", when, pad, pad - diff);
        }
        file << text;
    }
}

void test_difference()
{
    const std::string bits_path = scratch + "/diff_bits.txt";
    {
        std::ofstream file(bits_path);
        for (int bit : {0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0})
            file << bit << "\n";
    }
    const std::vector<int> bits = read_bit_file(bits_path);
    // edges: rise, fall, rise, fall, rise, fall
    const std::string arguments = " --pad 'v(pad)' --dly 'v(dly)' --bits-file " + bits_path +
                                  " --ui-ps 625 --swing 0.4 --burst-start-s 10e-9 --edge-ps 80";
    const std::string first = scratch + "/diff_first.txt";
    write_difference(first, bits, 10e-9, 150e-12, {0.15, 0.20, 0.12, 0.18, 0.14, 0.25},
                     {0.030, 0.020, 0.010, 0.040, 0.020, 0.015});
    expect("diff_window peaks and holds", run("diff_window", "--wave " + first + arguments),
           {{"first_peak_r_mv", 120}, {"first_peak_f_mv", 180}, {"hold_r_mv", 40},
            {"hold_f_mv", 30}, {"channel_delay_ps", 150}, {"edges_r", 3}, {"edges_f", 3}}, 1.0);

    // Triangular peaks rise over 100 ps, so a trip moved from A to B moves the
    // crossing by (B - A) / peak * 100 ps: rising 20, 25, 21.43 ps, falling 30, 33.33, 24 ps.
    expect("diff_window crossing shift after a retrim",
           run("diff_window", "--wave " + first + arguments + " --trips-mv 40,40 --retrim-mv 70,100"),
           {{"retrim_shift_r_ps", 22.143}, {"retrim_shift_f_ps", 29.111}, {"retrim_shift_ps", 25.627}}, 0.05);
    expect("diff_window crossing shift, sides the other way",
           run("diff_window", "--wave " + first + arguments + " --trips-mv 40,40 --retrim-mv 100,70"),
           {{"retrim_shift_r_ps", 44.286}, {"retrim_shift_f_ps", 14.556}}, 0.05);
    expect("diff_window crossing shift back down is negative",
           run("diff_window", "--wave " + first + arguments + " --trips-mv 70,100 --retrim-mv 40,40"),
           {{"retrim_shift_r_ps", -22.143}, {"retrim_shift_f_ps", -29.111}}, 0.05);
    expect_failure("diff_window retrim above the smallest rising peak",
                   run("diff_window", "--wave " + first + arguments + " --trips-mv 40,40 --retrim-mv 130,40"));
    expect_failure("diff_window retrim without the old trips",
                   run("diff_window", "--wave " + first + arguments + " --retrim-mv 70,100"));
    expect_failure("diff_window garbled trip pair",
                   run("diff_window", "--wave " + first + arguments + " --trips-mv 40 --retrim-mv 70,100"));

    // Receiver delay from the trip crossing to the output, 100 ps rising and
    // 60 ps falling; overdrive is each first peak less the 40 mV trip.
    const std::string timed = scratch + "/diff_timed.txt";
    write_difference(timed, bits, 10e-9, 150e-12, {0.15, 0.20, 0.12, 0.18, 0.14, 0.25},
                     {0.030, 0.020, 0.010, 0.040, 0.020, 0.015}, 0.04, 100e-12, 60e-12);
    expect("diff_window receiver delay by side",
           run("diff_window", "--wave " + timed + arguments + " --trips-mv 40,40 --retrim-mv 40,40 --out 'v(out)'"),
           {{"rx_delay_r_ps", 100}, {"rx_delay_f_ps", 60}, {"rx_overdrive_r_mv", 96.667},
            {"rx_overdrive_f_mv", 170}}, 1.0);
    // Delay of 400 ps - 60 ps ln(overdrive / mV) rising and 300 ps - 20 ps
    // ln(overdrive / mV) falling, so the fit must return both pairs and not
    // swap the sides.
    const std::string sloped = scratch + "/diff_sloped.txt";
    write_difference(sloped, bits, 10e-9, 150e-12, {0.15, 0.20, 0.12, 0.18, 0.14, 0.25},
                     {0.030, 0.020, 0.010, 0.040, 0.020, 0.015}, 0.04, 400e-12, 300e-12, -60e-12, -20e-12);
    expect("diff_window receiver delay against overdrive",
           run("diff_window", "--wave " + sloped + arguments + " --trips-mv 40,40 --retrim-mv 40,40 --out 'v(out)'"),
           {{"rx_delay_fit_r_ps", 400}, {"rx_delay_fit_r_ps_per_ln", -60}, {"rx_delay_fit_f_ps", 300},
            {"rx_delay_fit_f_ps_per_ln", -20}}, 3.0);
    expect("diff_window receiver delay fit is flat for a fixed delay",
           run("diff_window", "--wave " + timed + arguments + " --trips-mv 40,40 --retrim-mv 40,40 --out 'v(out)'"),
           {{"rx_delay_fit_r_ps", 100}, {"rx_delay_fit_r_ps_per_ln", 0}, {"rx_delay_fit_f_ps", 60},
            {"rx_delay_fit_f_ps_per_ln", 0}}, 3.0);
    expect_failure("diff_window --out without trips",
                   run("diff_window", "--wave " + timed + arguments + " --out 'v(out)'"));
    expect_failure("diff_window output column missing",
                   run("diff_window", "--wave " + first + arguments + " --trips-mv 40,40 --retrim-mv 40,40 --out 'v(out)'"));

    const std::string second = scratch + "/diff_second.txt";
    write_difference(second, bits, 10e-9, 150e-12, {0.12, 0.25, 0.14, 0.18, 0.15, 0.20},
                     {0.015, 0.040, 0.010, 0.020, 0.030, 0.020});
    expect("diff_window worst in the other order", run("diff_window", "--wave " + second + arguments),
           {{"first_peak_r_mv", 120}, {"first_peak_f_mv", 180}, {"hold_r_mv", 40}, {"hold_f_mv", 30}}, 1.0);

    expect_failure("diff_window missing column",
                   run("diff_window", "--wave " + first + " --pad 'v(pad)' --dly 'v(nothing)' --bits-file " +
                                          bits_path + " --ui-ps 625 --swing 0.4 --burst-start-s 10e-9"));
    const std::string garbled = scratch + "/diff_garbled_bits.txt";
    {
        std::ofstream file(garbled);
        file << "0\n1\n2\n1\n0\n";
    }
    expect_failure("diff_window garbled bits",
                   run("diff_window", "--wave " + first + " --pad 'v(pad)' --dly 'v(dly)' --bits-file " + garbled +
                                          " --ui-ps 625 --swing 0.4 --burst-start-s 10e-9"));
    const std::string tiny = scratch + "/tiny.txt";
    {
        std::ofstream file(tiny);
        file << "time i(vdd)\n0 -1.8369958e-308\n1e-9 -1e-3\n2e-9 -1e-3\n";
    }
    expect("subnormal value reads as a number",
           run("energy", "--wave " + tiny + " --supply 'i(vdd):1:1' --from-s 1e-9 --to-s 2e-9 --bits 1"),
           {{"energy_pj_per_bit", 1.0}}, 1e-6);
    expect_failure("diff_window missing file",
                   run("diff_window", "--wave " + scratch + "/none.txt" + arguments));
}

// ============================================================================
// prbs_frame stress pattern
// ============================================================================

void test_stress_frame()
{
    std::string directory = scratch + "/stress";
    Run result = run("prbs_frame", "--words 16 --pattern stress --out-dir " + directory);
    expect("prbs_frame stress figures", result, {{"bits", 256}}, 0);

    double ui = 625e-12, ramp = 80e-12 / 0.6, first = 12 * 2 * ui;
    auto bits = read_bit_file(directory + "/bits.txt");
    auto level = [&](const std::string& name, int k) {
        auto pwl = read_pairs(directory + "/" + name + ".pwl");
        return static_cast<int>(std::lround(value_at(pwl[0], pwl[1], first + (8 + k) * ui + ramp + 1e-12) / 0.4));
    };
    std::vector<int> victim, neighbour_a, neighbour_b;
    for (int k = 0; k < 256; ++k) {
        victim.push_back(level("dq", k));
        neighbour_a.push_back(level("nbr_a", k));
        neighbour_b.push_back(level("nbr_b", k));
    }
    check("prbs_frame stress bits.txt matches the DQ source", bits == victim);

    // long runs with isolated bits
    std::vector<int> isolated(64, 0);
    isolated[15] = 1;
    std::fill(isolated.begin() + 31, isolated.begin() + 46, 1);
    std::fill(isolated.begin() + 47, isolated.begin() + 62, 1);
    check("prbs_frame stress isolated one after 15 zeros, isolated zero after 15 ones",
          std::equal(isolated.begin(), isolated.end(), victim.begin()));

    // hold with neighbours in phase
    bool held = true;
    for (int k = 64; k < 128; ++k)
        held = held && victim[static_cast<std::size_t>(k)] == (k < 96) && neighbour_a[static_cast<std::size_t>(k)] == k % 2 &&
               neighbour_b[static_cast<std::size_t>(k)] == k % 2;
    check("prbs_frame stress victim holds while both neighbours toggle in phase", held);

    // neighbours against every victim edge
    bool against = true;
    int victim_edges = 0;
    for (std::size_t k = 128; k < 224; ++k) {
        against = against && neighbour_a[k] == 1 - victim[k] && neighbour_b[k] == 1 - victim[k];
        victim_edges += victim[k] != victim[k - 1];
    }
    check("prbs_frame stress neighbours switch against the victim", against && victim_edges > 40,
          std::to_string(victim_edges));

    bool alternating = true;
    for (std::size_t k = 224; k < 256; ++k)
        alternating = alternating && victim[k] == static_cast<int>((k + 1) % 2) && neighbour_a[k] == 0 && neighbour_b[k] == 0;
    check("prbs_frame stress ends in 1010 with the neighbours low", alternating);

    Run repeated = run("prbs_frame", "--words 20 --pattern stress --out-dir " + scratch + "/stress20");
    auto longer = read_bit_file(scratch + "/stress20/bits.txt");
    check("prbs_frame stress repeats after 256 bits", repeated.status == 0 && longer.size() == 320 &&
          std::equal(longer.begin() + 256, longer.end(), bits.begin()));

    expect_failure("prbs_frame refuses an unknown pattern",
                   run("prbs_frame", "--pattern stres --out-dir " + scratch + "/refused"));
    expect_failure("prbs_frame refuses a marker on the stress pattern",
                   run("prbs_frame", "--pattern stress --marker a5c3 --out-dir " + scratch + "/refused"));
}

// ============================================================================
// sample_distance
// ============================================================================

// Data crossings at 10 ns + 100 ps + k UI for the k listed, clk rising at
// phase 400 ps of even UIs and high for 300 ps, clkb rising at phase 450 ps
// of odd UIs. clk edges thus sit 300 ps after and 325 ps before the nearest
// crossings, and clkb edges 350 ps after and 275 ps before.
std::string write_sampling(const std::string& tag, const std::vector<int>& flips)
{
    const double ui = 625e-12;
    Signal data{"v(sd)", 0, {}}, clock{"v(clk)", 0, {}}, clock_b{"v(clkb)", 0, {}};
    double level = 0;
    for (int k : flips) {
        level = 1.8 - level;
        data.steps.push_back({10e-9 + 100e-12 + k * ui, level});
    }
    for (int m = 0; m < 20; ++m) {
        clock.steps.push_back({10e-9 + 2 * m * ui + 400e-12, 1.8});
        clock.steps.push_back({10e-9 + 2 * m * ui + 700e-12, 0});
        clock_b.steps.push_back({10e-9 + (2 * m + 1) * ui + 450e-12, 1.8});
        clock_b.steps.push_back({10e-9 + (2 * m + 1) * ui + 1000e-12, 0});
    }
    std::string path = scratch + "/sampling_" + tag + ".txt";
    write_wave(path, {data, clock, clock_b}, 0, 40e-9, 4e-12);
    return path;
}

void test_sample_distance()
{
    // every UI crossed, then a long run from UI 20 to 30
    std::vector<int> flips;
    for (int k = 0; k < 20; ++k)
        flips.push_back(k);
    for (int k = 30; k < 40; ++k)
        flips.push_back(k);
    std::string wave = "--wave " + write_sampling("plain", flips) + " --signal 'v(sd)' --vth 0.9 --from-s 10e-9 --to-s 34e-9";
    expect("sample_distance known answer", run("sample_distance", wave + " --clock 'v(clk),v(clkb)'"),
           {{"to_last_crossing_ps", 300}, {"to_next_crossing_ps", 275}, {"to_last_crossing_0_ps", 300},
            {"to_next_crossing_0_ps", 325}, {"to_last_crossing_1_ps", 350}, {"to_next_crossing_1_ps", 275}}, 0.5);
    expect("sample_distance worst in the other order", run("sample_distance", wave + " --clock 'v(clkb),v(clk)'"),
           {{"to_last_crossing_ps", 300}, {"to_next_crossing_ps", 275}, {"to_last_crossing_0_ps", 350},
            {"to_next_crossing_1_ps", 325}}, 0.5);

    // The falling edges of clk sit 600 ps after and 25 ps before a crossing,
    // so a program that took them would give 25 ps.
    Run falling = run("sample_distance", wave + " --clock 'v(clk)'");
    check("sample_distance times rising edges only", near(falling.figure("to_next_crossing_ps"), 325, 0.5),
          std::to_string(falling.figure("to_next_crossing_ps")));

    // A run of crossings only every other UI leaves the edges far from them
    std::vector<int> sparse;
    for (int k = 0; k < 40; k += 2)
        sparse.push_back(k);
    expect("sample_distance follows the data, not a folded eye",
           run("sample_distance", "--wave " + write_sampling("sparse", sparse) +
                                      " --signal 'v(sd)' --vth 0.9 --from-s 10e-9 --to-s 34e-9 --clock 'v(clk),v(clkb)'"),
           {{"to_last_crossing_0_ps", 300}, {"to_next_crossing_0_ps", 950}, {"to_last_crossing_1_ps", 975},
            {"to_next_crossing_1_ps", 275}}, 0.5);

    expect_failure("sample_distance missing data column", run("sample_distance",
                   "--wave " + scratch + "/sampling_plain.txt --signal 'v(nope)' --from-s 10e-9 --to-s 34e-9 --clock 'v(clk)'"));
    expect_failure("sample_distance missing clock column", run("sample_distance", wave + " --clock 'v(clk),v(nope)'"));
    expect_failure("sample_distance no clock edges in the window", run("sample_distance",
                   "--wave " + scratch + "/sampling_plain.txt --signal 'v(sd)' --from-s 38e-9 --to-s 39e-9 --clock 'v(clk)'"));
    expect_failure("sample_distance empty window", run("sample_distance",
                   "--wave " + scratch + "/sampling_plain.txt --signal 'v(sd)' --from-s 34e-9 --to-s 10e-9 --clock 'v(clk)'"));
    expect_failure("sample_distance garbled --vth", run("sample_distance", wave + " --vth 0.9x --clock 'v(clk)'"));
    expect_failure("sample_distance garbled file", run("sample_distance",
                   "--wave " + cases + "/garbled.txt --signal 'v(a)' --from-s 0 --to-s 3e-9 --clock 'v(a)'"));
    expect_failure("sample_distance missing file", run("sample_distance",
                   "--wave " + scratch + "/none.txt --signal 'v(sd)' --from-s 10e-9 --to-s 34e-9 --clock 'v(clk)'"));
    expect_failure("sample_distance needs --clock", run("sample_distance", wave));
}


// ============================================================================
// burst_read
// ============================================================================

// 128 bits of PRBS7 at 625 ps from 10 ns, each bit's level reached 150 ps
// after its start (the late bits' 300 ps later), with the given bits inverted
std::string write_burst(const std::string& tag, const std::vector<int>& flipped, double delay = 150e-12,
                        const std::vector<int>& late = {})
{
    const double ui = 625e-12;
    auto bits = prbs7_bits(0x5a, 128);
    for (int k : flipped)
        bits[static_cast<std::size_t>(k)] ^= 1;
    Signal data{"v(sd)", 0, {}};
    double level = 0;
    for (std::size_t k = 0; k < bits.size(); ++k) {
        double next = bits[k] ? 1.8 : 0.0;
        bool slow = std::find(late.begin(), late.end(), static_cast<int>(k)) != late.end();
        if (next != level)
            data.steps.push_back({10e-9 + delay + (slow ? 300e-12 : 0.0) + static_cast<double>(k) * ui, next});
        level = next;
    }
    std::string path = scratch + "/burst_" + tag + ".txt";
    write_wave(path, {data}, 0, 100e-9, 20e-12);
    return path;
}

void test_burst_read()
{
    auto bits = prbs7_bits(0x5a, 128);
    long transitions = 0;
    for (std::size_t k = 1; k < bits.size(); ++k)
        transitions += bits[k] != bits[k - 1];
    const std::string window = " --signal 'v(sd)' --vth 0.9 --ui-ps 625 --bits 128 --seed-from 16 --check-from 23"
                               " --check-to 111 --min-transitions 48";

    // Sampled 300 ps into each bit
    std::string clean = "--wave " + write_burst("clean", {}) + window + " --first-s 10.3e-9";
    expect("burst_read known answer", run("burst_read", clean + " --offsets-ps 0"),
           {{"errors_0", 0}, {"transitions_0", static_cast<double>(transitions)}, {"pass_0", 1}}, 0);

    // Bits 47 and 71 change 450 ps into their bits (each a transition of the
    // burst): read at 300 ps both are wrong, 200 ps later both are right
    std::string slow = "--wave " + write_burst("late", {}, 150e-12, {47, 71}) + window + " --first-s 10.3e-9";
    Run late = run("burst_read", slow + " --offsets-ps 0,200");
    check("burst_read late edges: early read fails, later read passes", late.status == 0 &&
          late.figure("errors_0") == 2 && late.figure("pass_0") == 0 && late.figure("errors_1") == 0 &&
          late.figure("pass_1") == 1, late.error + std::to_string(late.figure("errors_0")));
    Run swapped = run("burst_read", slow + " --offsets-ps 200,0");
    check("burst_read offsets in the other order", swapped.status == 0 && swapped.figure("pass_0") == 1 &&
          swapped.figure("pass_1") == 0, swapped.error);

    // A whole bit later the stream is still PRBS7, and the checker seeds on it
    expect("burst_read follows a whole-bit shift", run("burst_read", clean.substr(0, clean.size() - 7) + "10.925e-9 --offsets-ps 0"),
           {{"errors_0", 0}, {"pass_0", 1}}, 0);

    // One wrong bit in the checked part is one error; a wrong seed bit spoils the rest
    expect("burst_read one wrong bit", run("burst_read", "--wave " + write_burst("one", {60}) + window +
                                           " --first-s 10.3e-9 --offsets-ps 0"),
           {{"errors_0", 1}, {"pass_0", 0}}, 0);
    Run seed = run("burst_read", "--wave " + write_burst("seed", {18}) + window + " --first-s 10.3e-9 --offsets-ps 0");
    check("burst_read wrong seed bit", seed.status == 0 && seed.figure("errors_0") > 20, seed.error);
    expect("burst_read ignores bits outside the check", run("burst_read", "--wave " + write_burst("outside", {5, 120}) +
                                                            window + " --first-s 10.3e-9 --offsets-ps 0"),
           {{"errors_0", 0}, {"pass_0", 1}}, 0);

    // Too few transitions: a static low line
    Run flat = run("burst_read", "--wave " + write_burst("flat", {}, 1e-6) + window + " --first-s 10.3e-9 --offsets-ps 0");
    check("burst_read static line fails on transitions", flat.status == 0 && flat.figure("transitions_0") == 0 &&
          flat.figure("pass_0") == 0, flat.error);

    expect_failure("burst_read missing column", run("burst_read", "--wave " + scratch + "/burst_clean.txt --signal 'v(x)'"
                   " --ui-ps 625 --bits 128 --seed-from 16 --check-from 23 --check-to 111 --min-transitions 48"
                   " --first-s 10.3e-9 --offsets-ps 0"));
    expect_failure("burst_read sample beyond the waveform", run("burst_read", clean.substr(0, clean.size() - 7) +
                   "30e-9 --offsets-ps 0"));
    expect_failure("burst_read garbled offsets", run("burst_read", clean + " --offsets-ps 0,1x"));
    expect_failure("burst_read check window past the bits", run("burst_read", "--wave " + scratch +
                   "/burst_clean.txt --signal 'v(sd)' --ui-ps 625 --bits 128 --seed-from 16 --check-from 23"
                   " --check-to 128 --min-transitions 48 --first-s 10.3e-9 --offsets-ps 0"));
    expect_failure("burst_read missing file", run("burst_read", "--wave " + scratch + "/none.txt" + window +
                   " --first-s 10.3e-9 --offsets-ps 0"));
}

int main(int argc, char** argv)
{
    if (argc != 4) {
        std::fprintf(stderr, "usage: run_tests BIN_DIR SCRATCH_DIR CASES_DIR\n");
        return 2;
    }
    bin = argv[1];
    scratch = argv[2];
    cases = argv[3];
    std::filesystem::create_directories(scratch);

    test_prbs();
    test_frame();
    test_stress_frame();
    test_words();
    test_eye();
    test_energy();
    test_difference();
    test_sample_distance();
    test_burst_read();
    test_broken_files();

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
