// ============================================================================
// link_model.cpp : one lane read and its figures from tables
// ============================================================================
#include "lane.hpp"
#include "options.hpp"
#include "prbs.hpp"

#include <ctime>
#include <iostream>

namespace {

Bits prbs(const Options& options, const std::string& name, const char* fallback, std::size_t count)
{
    unsigned seed = static_cast<unsigned>(parse_integer(options.text(name, fallback), "--" + name, 0));
    Bits bits;
    for (int bit : prbs7_bits(seed, count))
        bits.push_back(static_cast<std::uint8_t>(bit));
    return bits;
}

int run(int argc, char** argv)
{
    Options options(argc, argv, {"tables", "corner", "ui-ps", "step-ps", "swing-scale", "bits", "seed", "seed-a",
                                 "seed-b", "trip-rise", "trip-fall", "deskew", "coarse", "fine", "skew-ps",
                                 "strobe-offset-ps", "slip", "jitter-ps", "noise-mv"});
    Tables tables = load_tables(options.text("tables"), options.text("corner"));
    Channel channel(tables, options.number("ui-ps", 625), options.number("swing-scale", 1),
                    options.number("step-ps", 4));

    // tables alone
    print_figure("arrival_ps", channel.arrival_ps());
    print_figure("swing_mv", channel.swing_mv());
    print_count("span_ui", channel.span());
    print_figure("step_ps", channel.step_ps());
    if (!options.has("trip-rise") && !options.has("trip-fall"))
        return 0;

    // one read of PRBS7
    long count = options.integer("bits", 128);
    if (count < 8 || count % 8 != 0)
        throw std::runtime_error("--bits must be a positive multiple of 8");
    std::size_t length = static_cast<std::size_t>(count);
    Bits burst = prbs(options, "seed", "0x7f", length);
    Bits neighbour_a = prbs(options, "seed-a", "0x35", length);
    Bits neighbour_b = prbs(options, "seed-b", "0x4b", length);

    Lane lane(tables, channel, options.number("skew-ps", 0));
    lane.set_codes({static_cast<int>(options.integer("trip-rise")), static_cast<int>(options.integer("trip-fall")),
                    static_cast<int>(options.integer("deskew", 0))});
    Strobe strobe;
    strobe.codes = {static_cast<int>(options.integer("coarse", 0)), static_cast<int>(options.integer("fine", 0))};
    strobe.offset_ps = options.number("strobe-offset-ps", 0);

    std::clock_t begin = std::clock();
    LaneRead read = lane.read(burst, neighbour_a, neighbour_b, strobe);
    double cpu_us = 1e6 * static_cast<double>(std::clock() - begin) / CLOCKS_PER_SEC;

    // alignment
    int slip = static_cast<int>(options.integer("slip", 0));
    int errors = burst_errors(read, burst, slip);
    if (!options.has("slip"))
        for (int trial = -2; trial <= 6; ++trial) {
            int found = burst_errors(read, burst, trial);
            if (found < errors) {
                errors = found;
                slip = trial;
            }
        }

    Noise noise;
    noise.jitter_ps = options.number("jitter-ps", noise.jitter_ps);
    noise.noise_mv = options.number("noise-mv", noise.noise_mv);
    LaneFigures figures = lane.analyse(burst, neighbour_a, neighbour_b, strobe, noise);

    print_count("bits", count);
    print_count("errors", errors);
    print_count("slip", slip);
    print_count("undefined_bits", read.undefined_bits);
    print_count("words", static_cast<long>(read.words.size()));
    print_figure("eye_width_ui", figures.eye_width_ui);
    print_figure("eye_centre_offset_ps", figures.eye_centre_offset_ps);
    print_count("missed_transitions", figures.missed_transitions);
    print_figure("first_peak_rise_mv", figures.first_peak_rise_mv);
    print_figure("first_peak_fall_mv", figures.first_peak_fall_mv);
    print_figure("hold_excursion_rise_mv", figures.hold_excursion_rise_mv);
    print_figure("hold_excursion_fall_mv", figures.hold_excursion_fall_mv);
    print_figure("false_flips", figures.false_flips);
    print_figure("false_flip_ber", figures.false_flip_ber);
    print_figure("ber_at_strobe", figures.ber_at_strobe);
    print_figure("margin_ui", figures.margin_ui);
    print_figure("margin_early_ps", figures.margin_early_ps);
    print_figure("margin_late_ps", figures.margin_late_ps);
    print_figure("read_cpu_us", cpu_us);
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "link_model: " << error.what() << "\n";
        return 1;
    }
}
