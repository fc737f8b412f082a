#include "lira/prbs.hpp"

#include <fstream>
#include <stdexcept>

namespace lira {

std::vector<int> prbs7(std::size_t count) {
    unsigned state = 0x7f;  // b[n-7] in bit 6, b[n-1] in bit 0
    std::vector<int> bits;
    bits.reserve(count);
    for (std::size_t n = 0; n < count; ++n) {
        int bit = static_cast<int>(((state >> 6) ^ (state >> 5)) & 1u);
        state = ((state << 1) | static_cast<unsigned>(bit)) & 0x7fu;
        bits.push_back(bit);
    }
    return bits;
}

std::vector<int> training_symbols(std::size_t count) {
    static const int period[] = {0, 1, 2, 3, 3};
    std::vector<int> symbols;
    for (std::size_t k = 0; k < count; ++k) symbols.push_back(period[k % 5]);
    return symbols;
}

std::vector<int> alternating_symbols(std::size_t count) {
    std::vector<int> symbols;
    for (std::size_t k = 0; k < count; ++k) symbols.push_back(k % 2 ? 3 : 0);
    return symbols;
}

std::vector<int> symbols_from_bits(const std::vector<int> &bits) {
    if (bits.size() % 2 != 0) throw std::runtime_error("odd number of bits, " + std::to_string(bits.size()));
    std::vector<int> symbols;
    for (std::size_t i = 0; i < bits.size(); i += 2) symbols.push_back(2 * bits[i] + bits[i + 1]);
    return symbols;
}

std::vector<int> bits_from_symbols(const std::vector<int> &symbols) {
    std::vector<int> bits;
    for (int symbol : symbols) {
        if (symbol < 0 || symbol > 3) throw std::runtime_error("symbol out of range: " + std::to_string(symbol));
        bits.push_back(symbol >> 1);
        bits.push_back(symbol & 1);
    }
    return bits;
}

bool is_prbs7(const std::vector<int> &bits) {
    if (bits.size() < 127) return false;
    for (std::size_t n = 7; n < bits.size(); ++n)
        if (bits[n] != (bits[n - 7] ^ bits[n - 6])) return false;

    int ones = 0;
    for (std::size_t n = 0; n < bits.size(); ++n) {
        ones += bits[n];
        if (n >= 127) ones -= bits[n - 127];
        if (n >= 126 && ones != 64) return false;
    }
    return true;
}

std::vector<int> read_bits(const std::string &path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot open bits file " + path);
    std::vector<int> bits;
    std::string line;
    for (std::size_t number = 1; std::getline(in, line); ++number) {
        auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos) continue;
        auto last = line.find_last_not_of(" \t\r");
        std::string field = line.substr(first, last - first + 1);
        if (field != "0" && field != "1")
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected 0 or 1, found '" + field + "'");
        bits.push_back(field == "1");
    }
    if (bits.empty()) throw std::runtime_error(path + ": no bits");
    if (bits.size() % 2 != 0) throw std::runtime_error(path + ": odd number of bits, " + std::to_string(bits.size()));
    return bits;
}

void write_bits(const std::string &path, const std::vector<int> &bits) {
    std::ofstream out(path);
    if (!out) throw std::runtime_error("cannot write bits file " + path);
    for (int bit : bits) out << bit << '\n';
    if (!out) throw std::runtime_error("write failed on " + path);
}

}  // namespace lira
