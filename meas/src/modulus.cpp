// Modulus of each divider cycle
#include "edges.hpp"
#include "measure.hpp"

#include <fstream>
#include <string>

namespace nahir {

std::vector<int> cycle_moduli(const Waveform& wave, const std::vector<double>& div_edges,
                              const std::vector<std::string>& bits, double threshold, int latency)
{
    if (bits.empty())
        throw MeasError("no modulus bits given");
    if (latency < 0)
        throw MeasError("the modulus latency must be zero or more");

    std::vector<const std::vector<double>*> columns;
    for (const std::string& bit : bits)
        columns.push_back(&wave.signal(bit));

    // read the bits late in each cycle
    // The logic updates the bits just after an fdiv rising edge, so they are read three quarters
    // of the way to the next edge, clear of both the update and the next one.
    const std::vector<double>& time = wave.time();
    std::size_t cycles = div_edges.size() < 2 ? 0 : div_edges.size() - 1;
    std::vector<int> read(cycles);
    for (std::size_t c = 0; c < cycles; ++c) {
        double at = div_edges[c] + 0.75 * (div_edges[c + 1] - div_edges[c]);
        int value = 0;
        for (const std::vector<double>* column : columns)
            value = 2 * value + (value_at(time, *column, at) >= threshold ? 1 : 0);
        read[c] = value;
    }

    // shift by the latency
    std::vector<int> moduli(cycles, -1);
    for (std::size_t c = static_cast<std::size_t>(latency); c < cycles; ++c)
        moduli[c] = read[c - static_cast<std::size_t>(latency)];
    return moduli;
}

void check_modulus(int modulus, double at)
{
    // The divider counts 8 to 31, so any other value means a wrong bit order or threshold.
    if (modulus < 8 || modulus > 31)
        throw MeasError("modulus " + std::to_string(modulus) + " read for the fdiv cycle at "
                        + to_text(at) + " s is outside the divider's range of 8 to 31");
}

std::vector<int> read_sequence(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw MeasError("cannot read the modulus sequence " + path);

    std::vector<int> sequence;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::size_t used = 0;
        int value = 0;
        try {
            value = std::stoi(line, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used == 0 || line.find_first_not_of(" \t\r", used) != std::string::npos)
            throw MeasError(path + " line " + std::to_string(number) + " is not a modulus: '" + line + "'");
        if (value < 8 || value > 31)
            throw MeasError(path + " line " + std::to_string(number) + " holds modulus " + std::to_string(value)
                            + ", outside the divider's range of 8 to 31");
        sequence.push_back(value);
    }

    // The long-run mean needs thousands of cycles past the modulator's start-up.
    if (sequence.size() < minimum_sequence)
        throw MeasError(path + " holds " + std::to_string(sequence.size()) + " moduli, fewer than "
                        + std::to_string(minimum_sequence));
    return sequence;
}

}
