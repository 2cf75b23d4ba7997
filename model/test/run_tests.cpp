// ============================================================================
// run_tests.cpp : known-answer tests of the link model
// ============================================================================
#include "byte.hpp"
#include "lane.hpp"
#include "prbs.hpp"
#include "synthetic.hpp"

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

namespace {

std::string program, scratch;
int passed = 0, failed = 0;

// ============================================================================
// Checking
// ============================================================================

void check(const std::string& name, bool condition, const std::string& detail = "")
{
    ++(condition ? passed : failed);
    std::printf("%s %s", condition ? "pass" : "FAIL", name.c_str());
    if (!condition && !detail.empty())
        std::printf("  (%s)", detail.c_str());
    std::printf("\n");
}

void check_near(const std::string& name, double got, double expected, double tolerance)
{
    char detail[96];
    std::snprintf(detail, sizeof detail, "got %.6g, expected %.6g +/- %.3g", got, expected, tolerance);
    check(name, std::fabs(got - expected) <= tolerance, detail);
}

template <typename Action>
bool throws(Action action)
{
    try {
        action();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}

// Values every test shares
constexpr double ui = 625;
constexpr double ramp_delay = 200;
constexpr double q_inverse_1e12 = 7.034484;

Bits bits_of(const std::string& text)
{
    Bits bits;
    for (char letter : text)
        if (letter == '0' || letter == '1')
            bits.push_back(static_cast<std::uint8_t>(letter - '0'));
    return bits;
}

Bits repeat(const std::string& text, int times)
{
    std::string whole;
    for (int i = 0; i < times; ++i)
        whole += text;
    return bits_of(whole);
}

Bits prbs(unsigned seed, std::size_t count)
{
    Bits bits;
    for (int bit : prbs7_bits(seed, count))
        bits.push_back(static_cast<std::uint8_t>(bit));
    return bits;
}

Strobe strobe_at(int coarse, int fine, double offset_ps)
{
    Strobe strobe;
    strobe.codes = {coarse, fine};
    strobe.offset_ps = offset_ps;
    return strobe;
}

// ============================================================================
// Pulse superposition
// ============================================================================

void test_superposition()
{
    Tables tables = base_tables();
    auto victim_pad = single_pole_pad(400, 100, ramp_delay);
    tables.victim = pulse_from_steps(victim_pad, single_pole_difference(400, 100, 100, ramp_delay), ui, 1, 4000);
    auto bump_a = bump(30, 400, 40), bump_b = bump(-20, 520, 60);
    tables.neighbour_a.pad_mv.clear();
    tables.neighbour_b.pad_mv.clear();
    for (double time = 0; time < 4000; time += 1) {
        tables.neighbour_a.pad_mv.push_back(bump_a(time));
        tables.neighbour_b.pad_mv.push_back(bump_b(time));
    }
    tables.neighbour_a.difference_mv.assign(4000, 0.0);
    tables.neighbour_b.difference_mv.assign(4000, 0.0);
    Channel channel(tables, ui);

    Frame frame{bits_of("00110100 1110"), bits_of("01000010 0110"), bits_of("10010001 1000")};
    const int slots = 12;
    std::vector<float> pad(static_cast<std::size_t>(slots * channel.samples()));
    channel.waveform(Node::pad, frame, 0, slots, pad.data());

    // hand sum of the shifted pulses
    double worst = 0;
    for (std::size_t k = 0; k < pad.size(); k += 7) {
        double time = static_cast<double>(k) * channel.step_ps();
        double expected = 0;
        for (int n = 0; n < slots; ++n) {
            double shifted = time - n * ui;
            expected += frame.victim[n] * (victim_pad(shifted) - victim_pad(shifted - ui));
            expected += frame.neighbour_a[n] * bump_a(shifted) + frame.neighbour_b[n] * bump_b(shifted);
        }
        worst = std::max(worst, std::fabs(pad[k] - expected));
    }
    check_near("pad is the sum of victim and both neighbours' pulses, worst error mV", worst, 0, 0.05);
    check_near("channel arrival is the half-swing point of a step, ps", channel.arrival_ps(),
               ramp_delay + 100 * std::log(2), 0.05);
    check_near("channel settled swing, mV", channel.swing_mv(), 400, 0.01);

    Channel half(tables, ui, 0.5);
    check_near("swing scale halves the settled swing, mV", half.swing_mv(), 200, 0.01);
}

// ============================================================================
// Difference signal and first peaks
// ============================================================================

void test_first_peaks()
{
    // A pole equal to the RC constant peaks at swing / e one tau after the
    // edge. A pole at half of it peaks at exactly half the swing.
    struct Case {
        double pole, peak;
    } cases[] = {{100, 400 / std::exp(1.0)}, {50, 200}};
    for (const auto& [pole, peak] : cases) {
        Tables tables = base_tables();
        tables.victim = pulse_from_steps(single_pole_pad(400, pole, ramp_delay),
                                         single_pole_difference(400, pole, 100, ramp_delay), ui, 1, 4000);
        Channel channel(tables, ui);
        Lane lane(tables, channel);
        lane.set_codes({20, 20, 0});
        Bits burst = repeat("1111111111111111 0000000000000000", 2);
        LaneFigures figures = lane.analyse(burst, {}, {}, strobe_at(3, 0, 0), Noise());
        std::string label = " (pole " + std::to_string(static_cast<int>(pole)) + " ps), mV";
        check_near("first peak of the difference, rising" + label, figures.first_peak_rise_mv, peak, 0.05);
        check_near("first peak of the difference, falling" + label, figures.first_peak_fall_mv, peak, 0.05);
        check("no missed transition" + label, figures.missed_transitions == 0);
    }
}

// A falling edge one unit interval after a rising one starts from the
// rising edge's tail, so its first peak is the smallest. The answer is
// taken from the analytic difference on a 0.01 ps grid.
void test_smallest_peak_both_orders()
{
    auto step = single_pole_difference(400, 100, 100, 0);
    double smallest = 0;
    for (double t = 0; t < 400; t += 0.01)
        smallest = std::max(smallest, step(t) - step(t + ui));

    Tables tables = base_tables();
    tables.victim = pulse_from_steps(single_pole_pad(400, 100, ramp_delay),
                                     single_pole_difference(400, 100, 100, ramp_delay), ui, 1, 4000);
    Channel channel(tables, ui);
    Lane lane(tables, channel);
    lane.set_codes({20, 20, 0});
    Bits runs = repeat("1111111111111111 0000000000000000", 1);
    Bits isolated = bits_of("1000000000000000");
    Bits later = runs, first = isolated;
    later.insert(later.end(), isolated.begin(), isolated.end());
    first.insert(first.end(), runs.begin(), runs.end());
    for (const auto& [burst, name] : {std::pair<Bits, const char*>{later, "last"}, {first, "first"}}) {
        LaneFigures figures = lane.analyse(burst, {}, {}, strobe_at(3, 0, 0));
        check_near(std::string("smallest falling first peak, isolated bit ") + name + ", mV", figures.first_peak_fall_mv,
                   smallest, 0.05);
        check_near(std::string("rising first peak unaffected, isolated bit ") + name + ", mV", figures.first_peak_rise_mv,
                   400 / std::exp(1.0), 0.05);
    }
}

// ============================================================================
// Comparator
// ============================================================================

void test_comparator()
{
    // up 0 to 100 mV, down to -100 mV, up again, 1 mV a 1 ps step
    std::vector<float> ramp;
    for (int i = 0; i <= 100; ++i)
        ramp.push_back(static_cast<float>(i));
    for (int i = 101; i <= 300; ++i)
        ramp.push_back(static_cast<float>(200 - i));
    for (int i = 301; i <= 500; ++i)
        ramp.push_back(static_cast<float>(i - 400));

    struct Case {
        double rise, fall, up, down;
    } cases[] = {{37.25, 62.5, 37.25, 262.5}, {62.5, 37.25, 62.5, 237.25}};
    for (const auto& c : cases) {
        int state = 0;
        std::vector<Crossing> found;
        compare(ramp.data(), ramp.size(), 0, 1, c.rise, c.fall, state, found);
        std::string label =
            " at trips " + std::to_string(c.rise).substr(0, 5) + " / " + std::to_string(c.fall).substr(0, 5);
        bool shape = found.size() == 3 && found[0].level == 1 && found[1].level == 0 && found[2].level == 1;
        check("three flips, up, down, up" + label, shape);
        if (!shape)
            continue;
        check_near("rising flip time, ps" + label, found[0].time_ps, c.up, 1e-6);
        check_near("falling flip time, ps" + label, found[1].time_ps, c.down, 1e-6);
        check_near("second rising flip time, ps" + label, found[2].time_ps, 400 + c.rise, 1e-6);
        check_near("peak after the rising flip, mV", found[0].peak_mv, 100, 1e-6);
        check_near("peak after the falling flip, mV", found[1].peak_mv, -100, 1e-6);
        check_near("slope at the falling flip, mV/ps", found[1].slope_mv_per_ps, 1, 1e-6);
    }

    // Hysteresis holds through a dip that stays above the falling trip.
    std::vector<float> dip = {0, 50, 80, 30, -20, -49, -20, 10, 60, -51, -70};
    int state = 0;
    std::vector<Crossing> found;
    compare(dip.data(), dip.size(), 0, 1, 40, 50, state, found);
    check("hysteresis holds through a dip to -49 mV at a 50 mV falling trip",
          found.size() == 2 && found[1].level == 0 && std::fabs(found[1].time_ps - (8 + 110.0 / 111)) < 1e-6);
}

// Ramp pad of 100 ps under an RC of 50 ps: the difference rises as
// 200 (1 - exp(-t / 50)) mV, so a trip of V is crossed at -50 ln(1 - V / 200).
double ramp_crossing(double trip)
{
    return -50 * std::log(1 - trip / 200);
}

void test_trips_in_lane()
{
    Tables tables = base_tables();
    Channel channel(tables, ui);
    Lane lane(tables, channel);
    Bits burst = bits_of("1011 0010 1101 0110");
    const double first_bit = preamble_bits * ui + ramp_delay;

    struct Case {
        int rise, fall;
    } cases[] = {{24, 40}, {40, 24}};
    for (const auto& c : cases) {
        lane.set_codes({c.rise, c.fall, 0});
        Frame frame = lane.frame(burst, {}, {});
        auto found = lane.crossings(frame, 20);
        std::string label = " at codes " + std::to_string(c.rise) + " / " + std::to_string(c.fall) + ", ps";
        check("every transition flips the comparator" + label, found.size() == 12, std::to_string(found.size()));
        if (found.size() < 2)
            continue;
        check_near("rising flip at the tabled trip" + label, found[0].time_ps,
                   first_bit + ramp_crossing(tables.trip_rise_mv[c.rise]), 0.05);
        check_near("falling flip at the tabled trip" + label, found[1].time_ps,
                   first_bit + ui + ramp_crossing(tables.trip_fall_mv[c.fall]), 0.05);
    }

    Tables high = tables;
    high.trip_rise_mv[63] = high.trip_fall_mv[63] = 180;
    Lane above(high, channel);
    above.set_codes({63, 63, 0});
    LaneFigures figures = above.analyse(burst, {}, {}, strobe_at(3, 0, 0));
    check("trips of 180 mV, above the 173 mV first peak, miss every transition and close the eye",
          figures.missed_transitions == 12 && figures.eye_width_ui == 0 && figures.margin_ui == 0,
          std::to_string(figures.missed_transitions));

    check("trip codes out of range are refused", throws([&] { lane.set_codes({64, 10, 0}); }));
    check("deskew code out of range is refused", throws([&] { lane.set_codes({10, 10, 32}); }));
    check("trip codes with no hysteresis are refused", throws([&] { lane.set_codes({0, 0, 0}); }));
}

// ============================================================================
// Eye width and data path delays
// ============================================================================

void test_eye_width()
{
    Tables tables = base_tables();
    Channel channel(tables, ui);
    Lane lane(tables, channel, 37);
    lane.set_codes({24, 40, 3});
    Bits burst = prbs(0x7f, 128);

    double rise = ramp_crossing(60) + 100 + tables.deskew_rise_ps[3];
    double fall = ramp_crossing(100) + 140 + tables.deskew_fall_ps[3];
    LaneFigures figures = lane.analyse(burst, {}, {}, strobe_at(3, 0, 0));
    check_near("eye width, ramp pulse with unequal trips and delays, UI", figures.eye_width_ui, (ui - (fall - rise)) / ui,
               0.1 / ui);

    auto edges = lane.sampler_input(lane.crossings(lane.frame(burst, {}, {}), 140));
    int first_one = 0;
    while (!burst[first_one])
        ++first_one;
    double expected = (preamble_bits + first_one) * ui + ramp_delay + 37 + rise;
    check("first sampler edge rises", !edges.empty() && edges[0].level == 1);
    check_near("first rising edge at the sampler input, ps", edges.empty() ? 0 : edges[0].time_ps, expected, 0.05);

    // Overdrive, the peak beyond the trip, sets the receiver delay. A pole
    // of 50 ps under an RC of 100 ps gives a difference of
    // 800 (u - u^2) mV with u = exp(-t / 100), a smooth peak of 200 mV.
    tables.victim = pulse_from_steps(single_pole_pad(400, 50, ramp_delay),
                                     single_pole_difference(400, 50, 100, ramp_delay), ui, 1, 4000);
    tables.overdrive_mv = {0, 200};
    tables.receiver_rise_ps = {200, 100};
    tables.receiver_fall_ps = {240, 140};
    Channel smooth(tables, ui);
    Lane sloped(tables, smooth, 0);
    sloped.set_codes({24, 40, 0});
    edges = sloped.sampler_input(sloped.crossings(sloped.frame(bits_of("11110000"), {}, {}), 16));
    auto crossing = [](double trip) { return -100 * std::log((1 + std::sqrt(1 - trip / 200)) / 2); };
    double start = preamble_bits * ui + ramp_delay;
    check("one pulse gives two edges", edges.size() == 2);
    if (edges.size() == 2) {
        check_near("rising delay from overdrive, ps", edges[0].time_ps - start - crossing(60) - tables.deskew_rise_ps[0],
                   200 - 0.5 * (200 - 60), 0.1);
        check_near("falling delay from overdrive, ps",
                   edges[1].time_ps - start - 4 * ui - crossing(100) - tables.deskew_fall_ps[0], 240 - 0.5 * (200 - 100),
                   0.1);
    }
}

void test_deskew_and_strobe()
{
    Tables tables = base_tables();
    Channel channel(tables, ui);
    Lane lane(tables, channel);
    Bits burst = prbs(0x35, 64);
    Frame frame = lane.frame(burst, {}, {});

    lane.set_codes({24, 40, 5});
    auto before = lane.sampler_input(lane.crossings(frame, 80));
    lane.set_codes({24, 40, 27});
    auto after = lane.sampler_input(lane.crossings(frame, 80));
    bool paired = before.size() == after.size() && before.size() > 10;
    double worst = 0;
    for (std::size_t i = 0; paired && i < before.size(); ++i) {
        double moved = after[i].time_ps - before[i].time_ps;
        double tabled = before[i].level ? tables.deskew_rise_ps[27] - tables.deskew_rise_ps[5]
                                        : tables.deskew_fall_ps[27] - tables.deskew_fall_ps[5];
        worst = std::max(worst, std::fabs(moved - tabled));
    }
    check("deskew code moves every edge by its tabled delay, each edge by its own side", paired && worst < 1e-9);

    // strobe
    bool placed = true;
    for (auto [coarse, fine] : {std::pair<int, int>{0, 0}, {3, 7}, {15, 15}})
        for (int j : {8, 9}) {
            int index = coarse * fine_codes + fine;
            double tabled = j % 2 ? tables.clkb_ps[index] : tables.clk_ps[index];
            double expected = j * ui + channel.arrival_ps() + 4 + tabled;
            placed = placed && std::fabs(lane.sample_time(j, strobe_at(coarse, fine, 4)) - expected) < 1e-9;
        }
    check("strobe codes place clk and clkb at their tabled delays", placed);

    // A strobe one unit interval later samples the next bit.
    lane.set_codes({24, 40, 0});
    LaneRead centred = lane.read(burst, {}, {}, strobe_at(3, 0, 0));
    LaneRead later = lane.read(burst, {}, {}, strobe_at(8, 3, 0));
    check("centred strobe reads every bit at slip 0",
          burst_errors(centred, burst, 0) == 0 && centred.undefined_bits == 0);
    check("strobe 627 ps later reads every bit at slip 1",
          burst_errors(later, burst, 1) == 0 && burst_errors(later, burst, 0) > 10);
}

// ============================================================================
// Sampler window and dq_deser
// ============================================================================

void test_sampler_window()
{
    Tables tables = base_tables();
    Channel channel(tables, ui);
    Lane lane(tables, channel);
    lane.set_codes({24, 40, 0});
    Bits burst = bits_of("10000000");
    double edge = preamble_bits * ui + ramp_delay + ramp_crossing(60) + 100 + tables.deskew_rise_ps[0];
    double nominal = lane.sample_time(preamble_bits, strobe_at(0, 0, 0));

    // setup of a captured one is 20 ps, hold of a captured zero 26 ps
    struct Case {
        double from_edge;
        int value;
        bool undefined;
        const char* name;
    } cases[] = {{20.5, 1, false, "sample 20.5 ps after a rising edge is a clean 1"},
                 {19.5, 0, true, "sample 19.5 ps after a rising edge is undefined, taken as 0"},
                 {-26.5, 0, false, "sample 26.5 ps before a rising edge is a clean 0"},
                 {-25.5, 1, true, "sample 25.5 ps before a rising edge is undefined, taken as 1"}};
    for (const auto& c : cases) {
        LaneRead read = lane.read(burst, {}, {}, strobe_at(0, 0, edge + c.from_edge - nominal));
        check(c.name, (read.words[1] & 1) == c.value && (read.undefined[1] & 1) == c.undefined
                          && read.undefined_bits == (c.undefined ? 1 : 0));
    }
}

void test_deser_order()
{
    Tables tables = base_tables();
    Channel channel(tables, ui);
    Lane lane(tables, channel);
    lane.set_codes({24, 40, 0});
    Bits burst = bits_of("10000000 11010000 00000001 01100011");
    LaneRead read = lane.read(burst, {}, {}, strobe_at(3, 0, 0));
    check("dq_deser delivers the preamble word and one word a byte", read.words.size() == 5);
    check("preamble word is 0x00", read.words.size() == 5 && read.words[0] == 0x00);
    check("earliest bit in bit 0: 0x01 0x0b 0x80 0xc6",
          read.words.size() == 5 && read.words[1] == 0x01 && read.words[2] == 0x0b && read.words[3] == 0x80
              && read.words[4] == 0xc6);
    check("a burst of 12 bits is refused",
          throws([&] { lane.read(bits_of("101010101010"), {}, {}, strobe_at(3, 0, 0)); }));
}

// ============================================================================
// Margin and false flips
// ============================================================================

void test_margin()
{
    // Equal rising and falling paths and an alternating pattern put every
    // edge exactly one unit interval apart.
    Tables tables = base_tables();
    tables.receiver_rise_ps = tables.receiver_fall_ps = {120};
    tables.deskew_fall_ps = tables.deskew_rise_ps;
    tables.clkb_ps = tables.clk_ps;
    tables.setup_ps = {25, 25};
    tables.hold_ps = {35, 35};
    Channel channel(tables, ui);
    Lane lane(tables, channel);
    lane.set_codes({40, 40, 0});
    Bits burst = repeat("10", 32);

    double edge = ramp_delay + ramp_crossing(100) + 120 + tables.deskew_rise_ps[0];
    double offset = edge + ui / 2 - channel.arrival_ps() - tables.clk_ps[0];

    // The slope of the difference at a 100 mV trip is 4 exp(-t / 50) = 2 mV/ps.
    struct Case {
        double noise_mv, sigma_ps;
    } cases[] = {{0, 10}, {5, std::hypot(10.0, 2.5)}};
    for (const auto& c : cases) {
        Noise noise;
        noise.noise_mv = c.noise_mv;
        LaneFigures figures = lane.analyse(burst, {}, {}, strobe_at(0, 0, offset), noise);
        double expected = (ui - 60 - 2 * q_inverse_1e12 * c.sigma_ps) / ui;
        check_near("timing margin at 1e-12, " + std::to_string(static_cast<int>(c.noise_mv)) + " mV noise, UI",
                   figures.margin_ui, expected, 0.2 / ui);
        check_near("strobe centred in the margin, early minus late, ps", figures.margin_early_ps - figures.margin_late_ps,
                   10, 0.3);
    }
}

// A neighbour's crosstalk bump of 40 mV against a 50 mV trip and 5 mV of
// noise flips with a probability of Q(2), and the flip holds to the end
// of the victim's run. Resampling the tables to the model's grid cuts the
// bump by up to 0.01 mV, which moves Q(2) by 1.1e-4.
void test_false_flips()
{
    const double q2 = 0.0227501319, resampling = 1.1e-4;
    Tables tables = base_tables();
    struct Case {
        const char* name;
        int level;
        double height;
        bool counts;
    } cases[] = {{"high victim, bump toward the falling trip", 1, -40, true},
                 {"high victim, bump away from the falling trip", 1, 40, false},
                 {"low victim, bump toward the rising trip", 0, 40, true},
                 {"low victim, bump away from the rising trip", 0, -40, false}};
    for (const auto& c : cases) {
        Response zero = [](double) { return 0.0; };
        tables.neighbour_a = pulse_from_steps(zero, zero, ui, 1, 2000);
        auto crosstalk = bump(c.height, ramp_delay + 362.5, 30);
        for (std::size_t k = 0; k < tables.neighbour_a.difference_mv.size(); ++k)
            tables.neighbour_a.difference_mv[k] = crosstalk(static_cast<double>(k));
        Channel channel(tables, ui);
        Lane lane(tables, channel);
        lane.set_codes({20, 20, 0});

        Bits burst(64, static_cast<std::uint8_t>(c.level));
        Bits neighbour(64, 0);
        for (int position : {5, 20, 41})
            neighbour[position] = 1;
        LaneFigures figures = lane.analyse(burst, neighbour, {}, strobe_at(3, 0, 0));
        if (c.counts) {
            check_near(std::string("false flips, ") + c.name, figures.false_flips, 3 * q2, 3 * resampling);
            check_near(std::string("false-flip error rate, ") + c.name, figures.false_flip_ber,
                       q2 * (59 + 44 + 23) / 64.0, 2 * resampling);
            double excursion = c.level ? figures.hold_excursion_fall_mv : figures.hold_excursion_rise_mv;
            check_near(std::string("hold excursion, mV, ") + c.name, excursion, 40, 0.05);
        } else {
            check(std::string("no false flips, ") + c.name, figures.false_flips < 1e-15);
        }
        if (c.counts && c.level == 1)
            check("false flips close the margin at 1e-12", figures.margin_ui == 0 && figures.ber_at_strobe > 0.04);
    }

    // The largest of two unequal excursions, in both orders
    for (bool swapped : {false, true}) {
        Tables two = base_tables();
        Response zero = [](double) { return 0.0; };
        auto low = bump(-30, ramp_delay + 362.5, 30), high = bump(-38, ramp_delay + 362.5, 30);
        two.neighbour_a = pulse_from_steps(zero, swapped ? high : low, ui, 1, 2000);
        two.neighbour_b = pulse_from_steps(zero, swapped ? low : high, ui, 1, 2000);
        Channel channel(two, ui);
        Lane lane(two, channel);
        lane.set_codes({20, 20, 0});
        Bits neighbour_a(64, 0), neighbour_b(64, 0);
        neighbour_a[10] = neighbour_b[40] = 1;
        LaneFigures figures = lane.analyse(Bits(64, 1), neighbour_a, neighbour_b, strobe_at(3, 0, 0));
        check_near(std::string("largest hold excursion of 30 and 38 mV, ") + (swapped ? "larger first" : "larger last"),
                   figures.hold_excursion_fall_mv, 38, 0.05);
    }

    // A flip counts only if it reaches the sampler before the last sample of
    // its run. A low victim rises at bit 32 and a 40 mV bump comes 1.44 UI
    // before its crossing (neighbour bit 30). With the receiver as fast at
    // 5 mV of overdrive as on the first peak, the flip lands 900 ps ahead of
    // the closing edge and holds over a sample; at 1300 ps for 5 mV it lands
    // after that edge and moves nothing. A bump at bit 10 counts in both.
    for (bool slow_flip : {false, true}) {
        Tables late = base_tables();
        Response zero = [](double) { return 0.0; };
        late.neighbour_a = pulse_from_steps(zero, zero, ui, 1, 2000);
        auto bump_up = bump(40, ramp_delay + 362.5, 30);
        for (std::size_t k = 0; k < late.neighbour_a.difference_mv.size(); ++k)
            late.neighbour_a.difference_mv[k] = bump_up(static_cast<double>(k));
        late.overdrive_mv = {5, 100};
        late.receiver_rise_ps = {slow_flip ? 1300.0 : 100.0, 100};
        late.receiver_fall_ps = {slow_flip ? 1300.0 : 140.0, 140};
        Channel channel(late, ui);
        Lane lane(late, channel);
        lane.set_codes({20, 20, 0});
        Bits burst(64, 0), neighbour(64, 0);
        for (int bit = 32; bit < 64; ++bit)
            burst[static_cast<std::size_t>(bit)] = 1;
        neighbour[10] = neighbour[30] = 1;
        LaneFigures figures = lane.analyse(burst, neighbour, {}, strobe_at(3, 0, 0));
        check_near(std::string("flips before the run's last sample, ") + (slow_flip ? "slow flip" : "fast flip"),
                   figures.false_flips, (slow_flip ? 1 : 2) * q2, 2 * resampling);
    }

    // Swapping neighbour a and b in the byte would count the wrong lane.
    Tables crossed = base_tables();
    Response zero = [](double) { return 0.0; };
    crossed.neighbour_a = pulse_from_steps(zero, zero, ui, 1, 2000);
    auto crosstalk = bump(-40, ramp_delay + 362.5, 30);
    for (std::size_t k = 0; k < crossed.neighbour_a.difference_mv.size(); ++k)
        crossed.neighbour_a.difference_mv[k] = crosstalk(static_cast<double>(k));
    ByteSetup setup;
    Byte byte(crossed, setup);
    for (int index = 0; index < byte_lanes; ++index)
        byte.set_codes(index, {20, 20, 0});
    std::array<Bits, byte_lanes> bursts;
    bursts.fill(Bits(64, 0));
    bursts[3] = Bits(64, 1);
    bursts[2][10] = 1;
    bursts[4][30] = bursts[4][31] = 1;
    auto figures = byte.analyse(bursts);
    check_near("lane 3 counts the flips of lane 2 as neighbour a", figures[3].false_flips, q2, resampling);
}

// ============================================================================
// Byte on a ringing channel
// ============================================================================

void test_byte()
{
    Tables tables = base_tables();
    ringing_channel(tables, 400, 217, 1, ui);
    ByteSetup setup;
    for (int index = 0; index < byte_lanes; ++index)
        setup.skew_ps[index] = 150.0 * ((index * 3) % 8) / 7;
    Byte byte(tables, setup);

    std::array<Bits, byte_lanes> bursts;
    for (int index = 0; index < byte_lanes; ++index)
        bursts[index] = prbs(0x11u + 13u * index, 128);

    // Trips a third of the way up each side's window, as trim sets them
    Lane& probe = byte.lane(0);
    probe.set_codes({20, 20, 0});
    LaneFigures window = probe.analyse(bursts[0], {}, bursts[1], byte.strobe());
    auto code_for = [&](double hold, double peak) {
        return static_cast<int>(std::lround((hold + (peak - hold) / 3) / 2.5));
    };
    int rise = code_for(window.hold_excursion_rise_mv, window.first_peak_rise_mv);
    int fall = code_for(window.hold_excursion_fall_mv, window.first_peak_fall_mv);
    check("ringing channel leaves an open window on both sides",
          window.first_peak_rise_mv > window.hold_excursion_rise_mv + 30
              && window.first_peak_fall_mv > window.hold_excursion_fall_mv + 30);

    // Deskew delays the early lanes to the latest one.
    for (int index = 0; index < byte_lanes; ++index) {
        double wanted = 150 - setup.skew_ps[index];
        int best = 0;
        for (int code = 0; code < deskew_codes; ++code)
            if (std::fabs(tables.deskew_rise_ps[code] - tables.deskew_rise_ps[0] - wanted)
                < std::fabs(tables.deskew_rise_ps[best] - tables.deskew_rise_ps[0] - wanted))
                best = code;
        byte.set_codes(index, {rise, fall, best});
    }

    // Strobe at the eye centre of lane 0, then read at one alignment
    LaneFigures centred = byte.lane(0).analyse(bursts[0], {}, bursts[1], byte.strobe());
    byte.set_strobe_offset(centred.eye_centre_offset_ps);
    auto reads = byte.read(bursts);
    auto figures = byte.analyse(bursts);
    int slip = -2;
    while (slip < 3 && burst_errors(reads[0], bursts[0], slip) != 0)
        ++slip;
    int errors = 0, undefined = 0;
    double narrowest = 1, smallest_margin = 1;
    for (int index = 0; index < byte_lanes; ++index) {
        errors += burst_errors(reads[index], bursts[index], slip);
        undefined += reads[index].undefined_bits;
        narrowest = std::min(narrowest, figures[index].eye_width_ui);
        smallest_margin = std::min(smallest_margin, figures[index].margin_ui);
    }
    check("byte on the ringing channel reads 8 x 128 bits at one alignment without error", errors == 0 && undefined == 0,
          std::to_string(errors) + " errors, " + std::to_string(undefined) + " undefined at slip "
              + std::to_string(slip));
    check("every lane's eye is open beyond 0.5 UI", narrowest > 0.5, std::to_string(narrowest));
    check("every lane keeps a timing margin at 1e-12", smallest_margin > 0.05, std::to_string(smallest_margin));

    // Without deskew the eye centres follow the skews.
    for (int index = 0; index < byte_lanes; ++index)
        byte.set_codes(index, {rise, fall, 0});
    figures = byte.analyse(bursts);
    double worst = 0;
    for (int index = 1; index < byte_lanes; ++index) {
        double moved = figures[index].eye_centre_offset_ps - figures[0].eye_centre_offset_ps;
        double error = std::remainder(moved - (setup.skew_ps[index] - setup.skew_ps[0]), ui);
        worst = std::max(worst, std::fabs(error));
    }
    check_near("eye centres move with the lane skews, worst error ps", worst, 0, 10);
}

// ============================================================================
// Table files
// ============================================================================

struct Run {
    int status = -1;
    std::string output, error;
};

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

Run run(const std::string& arguments)
{
    Run result;
    std::string error_path = scratch + "/stderr.txt";
    std::string command = program + " " + arguments + " 2>" + error_path;
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe)
        return result;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe))
        result.output += buffer;
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.error = read_text(error_path);
    return result;
}

std::vector<std::string> lines_of(const std::string& path)
{
    std::vector<std::string> lines;
    std::ifstream file(path);
    std::string line;
    while (std::getline(file, line))
        lines.push_back(line);
    return lines;
}

void save_lines(const std::string& path, const std::vector<std::string>& lines, bool last_newline = true)
{
    std::ofstream file(path);
    for (std::size_t i = 0; i < lines.size(); ++i)
        file << lines[i] << (i + 1 < lines.size() || last_newline ? "\n" : "");
}

void test_table_files()
{
    namespace fs = std::filesystem;
    std::string valid = scratch + "/valid";
    fs::create_directories(valid);
    Tables tables = base_tables();
    write_tables(valid, tables);

    Run good = run("--tables " + valid + " --corner tt");
    double arrival = -1;
    std::sscanf(good.output.c_str(), "arrival_ps = %lf", &arrival);
    check("valid tables load", good.status == 0 && std::fabs(arrival - 250) < 1e-6, good.error);
    Run read = run("--tables " + valid + " --corner tt --trip-rise 24 --trip-fall 40 --coarse 3");
    check("valid tables run a PRBS7 read without error",
          read.status == 0 && read.output.find("errors = 0\n") != std::string::npos, read.error);

    // Each case edits one file of a copy of the valid set.
    struct Case {
        const char* name;
        const char* file;
        std::string message;
        std::function<void(std::vector<std::string>&)> edit;
    };
    std::vector<Case> cases = {
        {"missing table file", "deskew.txt", "cannot open", nullptr},
        {"trip table with a row missing", "trip.txt", "64 rows expected, found 63",
         [](auto& lines) { lines.erase(lines.begin() + 20); }},
        {"deskew table with an extra row", "deskew.txt", "32 rows expected, found 33",
         [](auto& lines) { lines.push_back("32 200 203"); }},
        {"strobe table with one fine code short", "strobe.txt", "256 rows expected, found 255",
         [](auto& lines) { lines.erase(lines.begin() + 100); }},
        {"trip codes out of order", "trip.txt", "code 13 where 12 was expected",
         [](auto& lines) { std::swap(lines[13], lines[14]); }},
        {"strobe fine code repeated", "strobe.txt", "fine 4 where 5 was expected",
         [](auto& lines) { lines[6] = "0 4 145 148"; }},
        {"non-number in the strobe table", "strobe.txt", "'12.5x' is not a number",
         [](auto& lines) { lines[40] = "2 7 12.5x 300"; }},
        {"nan in the receiver delay", "receiver_delay.txt", "'nan' is not a number",
         [](auto& lines) { lines[1] = "0 nan 140"; }},
        {"short row in the sampler table", "sampler.txt", "2 fields, expected 3",
         [](auto& lines) { lines[2] = "1 20"; }},
        {"pulse time stepping back", "pulse_victim.txt", "time does not increase",
         [](auto& lines) { std::swap(lines[300], lines[301]); }},
        {"pulse with a row missing", "pulse_victim.txt", "differs from the table's step",
         [](auto& lines) { lines.erase(lines.begin() + 500); }},
        {"pulse not starting at 0", "pulse_neighbour_b.txt", "time must start at 0",
         [](auto& lines) { lines.erase(lines.begin() + 1); }},
        {"wrong corner in the header", "trip.txt", "corner is 'ss', expected 'tt'",
         [](auto& lines) { lines[0] = "# table trip corner ss columns code rise_mv fall_mv"; }},
        {"wrong units in the header", "trip.txt", "columns are 'code rise_ps fall_ps'",
         [](auto& lines) { lines[0] = "# table trip corner tt columns code rise_ps fall_ps"; }},
        {"wrong table name", "deskew.txt", "table is 'trip', expected 'deskew'",
         [](auto& lines) { lines[0] = "# table trip corner tt columns code rise_ps fall_ps"; }},
        {"header missing", "sampler.txt", "header must read",
         [](auto& lines) { lines.erase(lines.begin()); }},
        {"header alone", "sampler.txt", "no rows after the header",
         [](auto& lines) { lines.resize(1); }},
        {"negative sampler window", "sampler.txt", "sampler window",
         [](auto& lines) { lines[1] = "0 -30 10"; }},
        {"receiver overdrive not increasing", "receiver_delay.txt", "overdrive_mv does not increase",
         [](auto& lines) { lines.push_back("0 90 130"); }},
        {"neighbour pulse on another step", "pulse_neighbour_a.txt", "share the victim's time step",
         [](auto& lines) {
             for (std::size_t i = 1; i < lines.size(); ++i)
                 lines[i] = std::to_string(2 * (i - 1)) + " 0 0";
         }},
    };
    int index = 0;
    for (const auto& c : cases) {
        std::string folder = scratch + "/broken" + std::to_string(index++);
        fs::remove_all(folder);
        fs::copy(valid, folder);
        std::string path = folder + "/" + c.file;
        if (c.edit) {
            auto lines = lines_of(path);
            c.edit(lines);
            save_lines(path, lines);
        } else {
            fs::remove(path);
        }
        Run result = run("--tables " + folder + " --corner tt");
        bool named = result.error.find(c.file) != std::string::npos || result.error.find(folder) != std::string::npos;
        check(std::string("refused: ") + c.name,
              result.status != 0 && result.error.find(c.message) != std::string::npos && named,
              "status " + std::to_string(result.status) + ": " + result.error);
    }

    // cut inside the last number
    std::string folder = scratch + "/cut";
    fs::remove_all(folder);
    fs::copy(valid, folder);
    auto lines = lines_of(folder + "/deskew.txt");
    lines.back().pop_back();
    save_lines(folder + "/deskew.txt", lines, false);
    Run cut = run("--tables " + folder + " --corner tt");
    check("refused: table file cut inside its last number",
          cut.status != 0 && cut.error.find("no line end") != std::string::npos, cut.error);

    Run corner = run("--tables " + valid + " --corner ff");
    check("refused: tables asked for at another corner",
          corner.status != 0 && corner.error.find("expected 'ff'") != std::string::npos);
    check("library refuses the same tables with TableError", throws([&] { load_tables(valid, "ss"); }));
}

}

int main(int argc, char** argv)
{
    if (argc != 3) {
        std::fprintf(stderr, "usage: run_tests LINK_MODEL SCRATCH\n");
        return 2;
    }
    program = argv[1];
    scratch = argv[2];
    std::filesystem::create_directories(scratch);

    test_superposition();
    test_first_peaks();
    test_smallest_peak_both_orders();
    test_comparator();
    test_trips_in_lane();
    test_eye_width();
    test_deskew_and_strobe();
    test_sampler_window();
    test_deser_order();
    test_margin();
    test_false_flips();
    test_byte();
    test_table_files();

    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
