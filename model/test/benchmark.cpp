// ============================================================================
// benchmark.cpp : CPU time of a byte read
// ============================================================================
#include "byte.hpp"
#include "options.hpp"
#include "prbs.hpp"
#include "synthetic.hpp"

#include <algorithm>
#include <ctime>
#include <iostream>

namespace {

double cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}

int run(int argc, char** argv)
{
    Options options(argc, argv, {"step-ps", "reads"});
    const double ui = 625, link_time_us = 40;
    const int bits = 128, batches = 5;
    const int reads = static_cast<int>(options.integer("reads", 400));

    Tables tables = base_tables();
    ringing_channel(tables, 400, 217, 1, ui);
    ByteSetup setup;
    setup.step_ps = options.number("step-ps", setup.step_ps);
    for (int index = 0; index < byte_lanes; ++index)
        setup.skew_ps[index] = 150.0 * index / 7;
    Byte byte(tables, setup);
    for (int index = 0; index < byte_lanes; ++index)
        byte.set_codes(index, {26, 26, 31 - 4 * index});
    byte.set_strobe({3, 8});

    std::array<Bits, byte_lanes> bursts;
    for (int index = 0; index < byte_lanes; ++index)
        for (int bit : prbs7_bits(0x11u + 13u * index, bits))
            bursts[index].push_back(static_cast<std::uint8_t>(bit));

    // Warm up, then keep the fastest of a few batches, because other jobs
    // on the machine only ever add time.
    unsigned checksum = 0;
    for (int i = 0; i < 20; ++i)
        checksum += byte.read(bursts)[0].words[1];
    double read_us = 1e30;
    for (int batch = 0; batch < batches; ++batch) {
        double begin = cpu_seconds();
        for (int i = 0; i < reads; ++i)
            checksum += byte.read(bursts)[i % byte_lanes].words[1 + i % 16];
        read_us = std::min(read_us, 1e6 * (cpu_seconds() - begin) / reads);
    }

    double begin = cpu_seconds();
    for (int i = 0; i < 10; ++i)
        checksum += static_cast<unsigned>(
            byte.lane(i % byte_lanes).analyse(bursts[0], bursts[1], bursts[2], byte.strobe()).missed_transitions);
    double analyse_ms = 1e3 * (cpu_seconds() - begin) / 10;

    // Training moves 40 us of link time through every lane.
    double reads_in_training = link_time_us * 1e-6 * (1e12 / ui) / bits;
    print_figure("byte_read_us", read_us);
    print_figure("training_reads", reads_in_training);
    print_figure("training_cpu_s", read_us * 1e-6 * reads_in_training);
    print_figure("lane_analyse_ms", analyse_ms);
    print_count("samples_per_ui", byte.channel().samples());
    print_count("span_ui", byte.channel().span());
    print_figure("step_ps", byte.channel().step_ps());
    std::cerr << "checksum " << checksum << "\n";
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::cerr << "benchmark: " << error.what() << "\n";
        return 1;
    }
}
