// ============================================================================
// byte_train.cpp : one byte training from reset on corner tables
// ============================================================================
#include "Vabidqs_byte.h"
#include "link_harness.hpp"
#include "link_tables.hpp"
#include "options.hpp"
#include "verilated.h"

#include <cmath>
#include <cstdio>
#include <ctime>
#include <iostream>
#include <sstream>
#include <string>

namespace {

constexpr long training_limit = 40000;

std::array<double, byte_lanes> parse_skews(const std::string& text)
{
    std::array<double, byte_lanes> skews{};
    std::stringstream stream(text);
    std::string field;
    int count = 0;
    while (std::getline(stream, field, ',')) {
        if (count == byte_lanes)
            throw std::runtime_error("--skews takes 8 values");
        skews[count++] = parse_number(field, "--skews");
    }
    if (count != byte_lanes)
        throw std::runtime_error("--skews takes 8 values");
    return skews;
}

int run(int argc, char** argv)
{
    std::clock_t begin = std::clock();
    Options options(argc, argv, {"tables", "corner", "latency", "skews", "swing-scale", "ui-ps", "report-lane"});

    double ui = options.number("ui-ps", 625);
    bool half = std::fabs(ui - 1250) < 1e-9;
    if (!half && std::fabs(ui - 625) > 1e-9)
        throw std::runtime_error("--ui-ps must be 625 or 1250");

    LinkSetup setup;
    setup.full = load_tables(options.text("tables"), options.text("corner"));
    if (half)
        setup.half = setup.full;
    setup.latency = static_cast<int>(options.integer("latency", 16));
    if (setup.latency < 8 || setup.latency > 24)
        throw std::runtime_error("--latency runs from 8 to 24");
    setup.swing_scale = options.number("swing-scale", 1);
    if (options.has("skews"))
        setup.skew_ps = parse_skews(options.text("skews"));
    int report = static_cast<int>(options.integer("report-lane", -1));
    if (report >= byte_lanes)
        throw std::runtime_error("--report-lane runs from 0 to 7");

    // ------------------------------------------------------------------------
    // Training
    // ------------------------------------------------------------------------

    LinkHarness harness(setup);
    harness.run_cycles(4);
    harness.release_reset();
    // At half speed these are half-speed tables, whose deskew ratio the
    // harness halves to the full-rate value that the register holds.
    harness.write_line(setup.full, half);
    if (half)
        harness.write(address::mode, 1);
    long start = harness.cycles();
    harness.wait_training(training_limit);

    bool done = harness.training_done();
    long cycles = (done ? harness.done_cycle : harness.cycles()) - (half ? start : harness.reset_release_cycle);
    print_count("train_done", done);
    print_count("train_fail", harness.training_failed());
    print_figure("training_us", cycles * harness.clock_ps() * 1e-6);
    print_count("training_cycles", cycles);
    print_count("train_cycles_register", harness.read(address::train_cycles));
    print_count("status", harness.read(address::status));
    print_count("latency_found", harness.read(address::latency));
    print_count("code_violations", harness.code_violations);
    CodeState codes = harness.codes();
    print_count("crs", codes.strobe.coarse);
    print_count("fin", codes.strobe.fine);
    if (!done) {
        print_count("lane_fail", harness.read(address::lane_fail));
        print_count("trim_fail", harness.read(address::trim_fail));
        print_figure("cpu_s", double(std::clock() - begin) / CLOCKS_PER_SEC);
        return 1;
    }

    // ------------------------------------------------------------------------
    // Model figures at the trained codes
    // ------------------------------------------------------------------------

    Byte& byte = harness.model(half);
    std::array<Bits, byte_lanes> bursts;
    for (int l = 0; l < byte_lanes; ++l) {
        bursts[l] = harness.lane_prbs(l, burst_bits);
        byte.set_codes(l, codes.lanes[l]);
    }
    byte.set_strobe(codes.strobe);
    auto reads = byte.read(bursts);
    auto figures = byte.analyse(bursts);
    int late_pulses = std::max(0, harness.reads().back().first_pulse);

    double smallest = 1e9;
    bool aligned = true;
    std::array<int, byte_lanes> ui_slip{};
    for (int l = 0; l < byte_lanes; ++l) {
        std::string k = std::to_string(l);
        int slip = harness.slip(l);
        ui_slip[l] = 8 - slip - 2 * late_pulses;
        int errors = burst_errors(reads[l], bursts[l], ui_slip[l]);
        aligned = aligned && errors == 0;
        print_count("tr_" + k, codes.lanes[l].trip_rise);
        print_count("tf_" + k, codes.lanes[l].trip_fall);
        print_count("dsk_" + k, codes.lanes[l].deskew);
        print_count("slip_" + k, slip);
        print_figure("eye_width_ui_" + k, figures[l].eye_width_ui);
        print_figure("margin_ui_" + k, figures[l].margin_ui);
        print_count("errors_" + k, errors);
        smallest = std::min(smallest, figures[l].margin_ui);
    }
    print_figure("margin_ui", smallest);

    int status = harness.code_violations == 0 && aligned ? 0 : 1;
    if (report >= 0) {
        const Bits& below = report > 0 ? bursts[report - 1] : Bits();
        const Bits& above = report < byte_lanes - 1 ? bursts[report + 1] : Bits();
        int from_delay = slip_from_delay(byte.lane(report), bursts[report], below, above, byte.strobe(),
                                         harness.ui_ps(), byte.channel().arrival_ps());
        int errors = burst_errors(reads[report], bursts[report], ui_slip[report]);
        print_count("report_lane", report);
        print_count("ui_slip", ui_slip[report]);
        print_count("ui_slip_from_delay", from_delay);
        print_count("ui_slip_errors", errors);
        if (from_delay != ui_slip[report] || errors != 0)
            status = 1;
    }
    print_figure("cpu_s", double(std::clock() - begin) / CLOCKS_PER_SEC);
    return status;
}

}

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const TableError& error) {
        std::cerr << "byte_train: tables refused: " << error.what() << "\n";
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "byte_train: " << error.what() << "\n";
        return 2;
    }
}
