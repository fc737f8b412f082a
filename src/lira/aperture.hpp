#pragma once

#include <vector>

#include "lira/wave.hpp"

namespace lira {

// One symbol of an aperture sweep: where the input fell against the latch clock, and what the
// latch decided (true: the input was still high).
struct ApertureSample {
    double offset;  // falling crossing of inp - inn minus the rising dly crossing, seconds
    bool high;
};

// Columns time, inp, inn, dly, t. Symbol k is the k-th rising crossing of inp - inn; the decision is
// read from t at the next symbol's rising crossing, before the latch decides again. dly and t are
// read at vdd/2, half the level that t holds while high.
std::vector<ApertureSample> aperture_samples(const Wave &wave);

struct ApertureFigures {
    double aperture;     // seconds, sampling instant minus dly's crossing
    long out_of_order;   // decisions on the wrong side of the boundary
};

// The boundary between the latest offset decided low and the earliest decided high. Fails when the
// sweep holds only one kind of decision.
ApertureFigures aperture_figures(const std::vector<ApertureSample> &samples);

}  // namespace lira
