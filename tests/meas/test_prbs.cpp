// Tests of the PRBS generators.
#include <set>

#include "harness.hpp"
#include "prbs.hpp"
#include "util.hpp"

using namespace obrix::meas;

// PRBS7, x^7 + x^6 + 1, seed 0x7f: the output obeys b[k] = b[k-7] XOR b[k-6], and the
// seed supplies the seven bits before the first output, b[-7..-1] = 1111111.
// Stepping by hand:
//   b0  = b-6^b-7 = 1^1 = 0     b1 = b-5^b-6 = 0     b2 = b-4^b-5 = 0     b3 = b-3^b-4 = 0
//   b4  = b-2^b-3 = 0           b5 = b-1^b-2 = 0     b6 = b0^b-1 = 0^1 = 1
//   b7  = b1^b0 = 0             b8 = b2^b1 = 0       b9 = b3^b2 = 0       b10 = b4^b3 = 0
//   b11 = b5^b4 = 0             b12 = b6^b5 = 1      b13 = b7^b6 = 1      b14 = b8^b7 = 0
//   b15 = b9^b8 = 0             b16 = b10^b9 = 0     b17 = b11^b10 = 0    b18 = b12^b11 = 1
//   b19 = b13^b12 = 0           b20 = b14^b13 = 1    b21 = b15^b14 = 0    b22 = b16^b15 = 0
//   b23 = b17^b16 = 0           b24 = b18^b17 = 1    b25 = b19^b18 = 1    b26 = b20^b19 = 1
//   b27 = b21^b20 = 1           b28 = b22^b21 = 0    b29 = b23^b22 = 0    b30 = b24^b23 = 1
//   b31 = b25^b24 = 0
static const char* const prbs7_7f_first32 = "00000010000011000010100011110010";

TEST(prbs7_first_32_bits_from_seed_7f) {
    CHECK_EQ(bits_to_string(prbs_bits(7, 0x7f, 32)), std::string(prbs7_7f_first32));
}

TEST(prbs7_period_127_with_64_ones_for_several_seeds) {
    for (std::uint64_t seed : {0x01ull, 0x7full, 0x55ull, 0x40ull}) {
        Prbs g(7, seed);
        std::set<std::uint64_t> states;
        int ones = 0;
        int back_at = 0;
        for (int k = 1; k <= 127; ++k) {
            ones += g.next();
            states.insert(g.state());
            if (g.state() == seed && back_at == 0) back_at = k;
        }
        CHECK_EQ(back_at, 127);            // returns to the seed first after 127 steps
        CHECK_EQ(ones, 64);                // 64 ones and 63 zeros in a period
        CHECK_EQ(states.size(), std::size_t{127});  // every nonzero state once
        CHECK(!states.count(0));
    }
}

TEST(prbs7_sequence_obeys_its_recurrence) {
    const auto b = prbs_bits(7, 0x2a, 1000);
    int bad = 0;
    for (std::size_t k = 7; k < b.size(); ++k)
        if (b[k] != (b[k - 7] ^ b[k - 6])) ++bad;
    CHECK_EQ(bad, 0);
    // periodic with 127
    for (std::size_t k = 0; k + 127 < b.size(); ++k)
        if (b[k] != b[k + 127]) ++bad;
    CHECK_EQ(bad, 0);
}

// PRBS31, x^31 + x^28 + 1, seed 0x7fffffff: b[k] = b[k-31] XOR b[k-28], b[-31..-1] = 1.
// b0..b27: both taps are seed bits (1^1) -> 28 zeros. b28 = b0^b-3 = 1, b29 = b1^b-2 = 1,
// b30 = b2^b-1 = 1. b31..b55: taps b3..b27 and b0..b24 are all 0 -> 25 zeros.
// b56 = b28^b25 = 1, b57 = b29^b26 = 1, b58 = b30^b27 = 1, b59 = b31^b28 = 1,
// b60 = b32^b29 = 1, b61 = b33^b30 = 1, b62 = b34^b31 = 0.
TEST(prbs31_first_63_bits_from_all_ones_seed) {
    const std::string want = std::string(28, '0') + "111" + std::string(25, '0') + "111111" + "0";
    CHECK_EQ(bits_to_string(prbs_bits(31, 0x7fffffff, 63)), want);
}

TEST(prbs31_sequence_obeys_its_recurrence) {
    const auto b = prbs_bits(31, 0x1234567, 200000);
    int bad = 0;
    long ones = 0;
    for (std::size_t k = 31; k < b.size(); ++k)
        if (b[k] != (b[k - 31] ^ b[k - 28])) ++bad;
    for (auto x : b) ones += x;
    CHECK_EQ(bad, 0);
    CHECK(ones > 99000 && ones < 101000);  // balanced over a long stretch
}

// The state update is linear over GF(2), so its matrix A is read off the generator by
// stepping each unit state. A^(2^31-1) = I with 2^31-1 prime, and A - I invertible (no
// nonzero state maps to itself), mean every nonzero state has period exactly 2^31-1.
namespace {
using Mat = std::vector<std::uint32_t>;  // column c is the image of unit state 1<<c
Mat mul(const Mat& a, const Mat& b) {    // (a*b) column c = a applied to b's column c
    Mat r(31, 0);
    for (int c = 0; c < 31; ++c) {
        std::uint32_t v = b[c], acc = 0;
        for (int i = 0; i < 31; ++i)
            if (v >> i & 1u) acc ^= a[i];
        r[c] = acc;
    }
    return r;
}
int rank31(Mat m) {
    int rank = 0;
    for (int bit = 0; bit < 31; ++bit) {
        int piv = -1;
        for (int c = rank; c < 31; ++c)
            if (m[c] >> bit & 1u) {
                piv = c;
                break;
            }
        if (piv < 0) continue;
        std::swap(m[rank], m[piv]);
        for (int c = 0; c < 31; ++c)
            if (c != rank && (m[c] >> bit & 1u)) m[c] ^= m[rank];
        ++rank;
    }
    return rank;
}
}  // namespace

TEST(prbs31_period_is_2_pow_31_minus_1) {
    Mat a(31);
    for (int c = 0; c < 31; ++c) {
        Prbs g(31, std::uint64_t{1} << c);
        g.next();
        a[c] = static_cast<std::uint32_t>(g.state());
    }
    // A^(2^31 - 1) by square and multiply; the exponent is 31 one-bits.
    Mat result(31), base = a;
    for (int c = 0; c < 31; ++c) result[c] = 1u << c;
    for (int k = 0; k < 31; ++k) {
        result = mul(base, result);
        base = mul(base, base);
    }
    bool identity = true;
    for (int c = 0; c < 31; ++c)
        if (result[c] != (1u << c)) identity = false;
    CHECK(identity);
    Mat a_minus_i = a;
    for (int c = 0; c < 31; ++c) a_minus_i[c] ^= 1u << c;
    CHECK_EQ(rank31(a_minus_i), 31);
    // A direct check of part of the orbit: no return to the seed in the first 10^6 steps.
    Prbs g(31, 0x7fffffff);
    bool back = false;
    for (int k = 0; k < 1000000; ++k) {
        g.next();
        if (g.state() == 0x7fffffff) back = true;
    }
    CHECK(!back);
}

// PRBS15, x^15 + x^14 + 1, seed 1: b[k] = b[k-15] XOR b[k-14]; the seed gives b[-1] = 1
// and b[-15..-2] = 0. b0..b12 = 0 (both taps are zero seed bits); b13 = b-2^b-1 = 1;
// b14 = b-1^b0 = 1; b15..b26 = b(k-15)^b(k-14) over b0..b12 = 0; b27 = b12^b13 = 1;
// b28 = b13^b14 = 0; b29 = b14^b15 = 1.
TEST(prbs15_first_30_bits_from_seed_1_and_its_period) {
    CHECK_EQ(bits_to_string(prbs_bits(15, 1, 30)), std::string("000000000000011000000000000101"));
    Prbs g(15, 1);
    int ones = 0, back_at = 0;
    for (int k = 1; k <= 32767; ++k) {
        ones += g.next();
        if (g.state() == 1 && back_at == 0) back_at = k;
    }
    CHECK_EQ(back_at, 32767);
    CHECK_EQ(ones, 16384);
    const auto b = prbs_bits(15, 0x1234, 2000);
    int bad = 0;
    for (std::size_t k = 15; k < b.size(); ++k)
        if (b[k] != (b[k - 15] ^ b[k - 14])) ++bad;
    CHECK_EQ(bad, 0);
    CHECK_THROWS(Prbs(15, 0x8000), "seed");
}

TEST(prbs_rejects_bad_order_and_seed) {
    CHECK_THROWS(Prbs(7, 0), "seed");
    CHECK_THROWS(Prbs(7, 0x80), "seed");
    CHECK_THROWS(Prbs(31, 0x80000000ull), "seed");
    CHECK_THROWS(Prbs(9, 1), "order");
}

TEST(cli_prbs_prints_the_bits) {
    auto r = meas_test::run_cli({"prbs", "--order", "7", "--seed", "0x7f", "--bits", "32"});
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.out, std::string(prbs7_7f_first32) + "\n");
    r = meas_test::run_cli({"prbs", "--order", "7", "--seed", "127", "--bits", "254"});
    CHECK_EQ(r.code, 0);
    CHECK_EQ(r.out.size(), std::size_t{255});
    CHECK_EQ(r.out.substr(0, 127), r.out.substr(127, 127));
}

TEST(cli_prbs_errors_exit_2) {
    for (const std::vector<std::string>& args : std::vector<std::vector<std::string>>{
             {"prbs", "--order", "7", "--seed", "0", "--bits", "10"},
             {"prbs", "--order", "9", "--seed", "1", "--bits", "10"},
             {"prbs", "--order", "7", "--seed", "0x80", "--bits", "10"},
             {"prbs", "--order", "7", "--seed", "1"},
             {"prbs", "--order", "7", "--seed", "1", "--bits", "ten"},
             {"prbs", "--order", "7", "--seed", "1", "--bits", "10", "--colour", "red"},
             {"nosuch"},
             {}}) {
        auto r = meas_test::run_cli(args);
        CHECK_EQ(r.code, 2);
        CHECK_EQ(r.out, std::string());
        CHECK(!r.err.empty());
    }
}
