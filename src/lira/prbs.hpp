#pragma once

#include <cstddef>
#include <string>
#include <vector>

namespace lira {

// x^7 + x^6 + 1, or b[n] = b[n-7] ^ b[n-6] with seven ones before b[0].
std::vector<int> prbs7(std::size_t count);

// Symbols 0, 1, 2, 3, 3 repeated.
std::vector<int> training_symbols(std::size_t count);

// Symbols 0 and 3 in turn, from 0: the shortest and the longest pulse, each after the other.
std::vector<int> alternating_symbols(std::size_t count);

// Two bits a symbol, first bit the MSB.
std::vector<int> symbols_from_bits(const std::vector<int> &bits);
std::vector<int> bits_from_symbols(const std::vector<int> &symbols);

// True when every bit from the seventh on follows the PRBS7 recurrence and every
// 127-bit window holds 64 ones; false for fewer than 127 bits.
bool is_prbs7(const std::vector<int> &bits);

std::vector<int> read_bits(const std::string &path);
void write_bits(const std::string &path, const std::vector<int> &bits);

}  // namespace lira
