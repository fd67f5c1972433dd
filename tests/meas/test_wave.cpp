// Tests of the wrdata reader and of the number parsing.
#include <cmath>

#include "harness.hpp"
#include "util.hpp"
#include "wave.hpp"

using namespace obrix::meas;

static std::string case_file(const std::string& name) { return meas_test::env().cases + "/" + name; }

TEST(wave_reads_a_good_table) {
    const Wave w = read_wave(case_file("good.txt"));
    CHECK_EQ(w.rows(), std::size_t{5});
    CHECK_EQ(w.names.size(), std::size_t{4});
    CHECK_EQ(w.names[2], std::string("v(b)"));
    CHECK_NEAR(w.time()[3], 3e-11, 1e-24);
    CHECK_NEAR(w.column("v(a)")[2], 0.5, 1e-15);
    CHECK_NEAR(w.column("V(B)")[4], 0.8, 1e-15);  // case is ignored
    CHECK_NEAR(w.column("b")[0], 1.2, 1e-15);     // a bare node name finds v(b)
    CHECK_NEAR(w.column("vcc", NameKind::Current)[4], -3e-3, 1e-18);
    CHECK_THROWS(w.column("vcc", NameKind::Voltage), "no column");
    CHECK_THROWS(w.column("v(c)"), "no column 'v(c)'");
}

TEST(wave_reads_crlf_lines) {
    const Wave w = read_wave(case_file("crlf.txt"));
    CHECK_EQ(w.rows(), std::size_t{5});
    CHECK_NEAR(w.column("v(a)")[4], 1.0, 1e-15);
}

TEST(wave_rejects_garbled_files) {
    CHECK_THROWS(read_wave(case_file("nan.txt")), "not finite");
    CHECK_THROWS(read_wave(case_file("inf.txt")), "not finite");
    CHECK_THROWS(read_wave(case_file("short_row.txt")), "short row");
    CHECK_THROWS(read_wave(case_file("long_row.txt")), "more fields");
    CHECK_THROWS(read_wave(case_file("backwards.txt")), "does not increase");
    CHECK_THROWS(read_wave(case_file("repeated_time.txt")), "does not increase");
    CHECK_THROWS(read_wave(case_file("nonnumeric.txt")), "not a number");
    CHECK_THROWS(read_wave(case_file("no_time.txt")), "not 'time'");
    CHECK_THROWS(read_wave(case_file("no_header.txt")), "looks like a number");
    CHECK_THROWS(read_wave(case_file("header_only.txt")), "at least 2");
    CHECK_THROWS(read_wave(case_file("one_row.txt")), "at least 2");
    CHECK_THROWS(read_wave(case_file("empty.txt")), "empty file");
    CHECK_THROWS(read_wave(case_file("blank.txt")), "empty file");
    CHECK_THROWS(read_wave(case_file("truncated.txt")), "truncated.txt:6");
    // cut inside the last field, where what is left still reads as a number (-3.0 of
    // -3.00000000e-03) and the row has all its fields: only the missing line end shows it
    CHECK_THROWS(read_wave(case_file("truncated_field.txt")), "truncated_field.txt:6: ");
    CHECK_THROWS(read_wave(case_file("truncated_field.txt")), "no line end");
    CHECK_THROWS(read_wave(case_file("no_such_file.txt")), "cannot open");
    const Wave w = read_wave(case_file("repeated_name.txt"));
    CHECK_THROWS(w.column("v(a)"), "more than once");
}

TEST(wave_accepts_blanks_without_a_line_end_after_the_last_row) {
    // Blanks after the last line end hold no field, so no field was cut.
    const Wave w = read_wave(case_file("unterminated_blank.txt"));
    CHECK_EQ(w.rows(), std::size_t{2});
    CHECK_NEAR(w.column("a")[1], 2.0, 1e-15);
}

TEST(cli_refuses_a_file_cut_inside_its_last_field) {
    auto r = meas_test::run_cli({"energy", "--wave", case_file("truncated_field.txt"), "--from", "0",
                                 "--to", "40p", "--rate", "16g", "--supply", "vcc:1.2"});
    CHECK_EQ(r.code, 2);
    CHECK_EQ(r.out, std::string());
    CHECK(r.err.find("no line end") != std::string::npos);
}

TEST(wave_error_names_file_and_line) {
    CHECK_THROWS(read_wave(case_file("nan.txt")), "nan.txt:4:");
    CHECK_THROWS(read_wave(case_file("backwards.txt")), "backwards.txt:5:");
}

TEST(interpolate_is_linear_and_bounded) {
    const std::vector<double> t{0, 1, 2, 4};
    const std::vector<double> y{0, 10, 30, 10};
    CHECK_NEAR(interpolate(t, y, 0.25), 2.5, 1e-12);
    CHECK_NEAR(interpolate(t, y, 1.5), 20, 1e-12);
    CHECK_NEAR(interpolate(t, y, 3.0), 20, 1e-12);  // non-uniform step
    CHECK_NEAR(interpolate(t, y, 4.0), 10, 1e-12);
    CHECK_NEAR(interpolate(t, y, 0.0), 0, 1e-12);
    CHECK_THROWS(interpolate(t, y, 4.5), "outside");
    CHECK_THROWS(interpolate(t, y, -0.1), "outside");
}

TEST(numbers_parse_strictly_with_spice_suffixes) {
    CHECK_NEAR(parse_number("62.5p", "x"), 62.5e-12, 1e-24);
    CHECK_NEAR(parse_number("1n", "x"), 1e-9, 1e-21);
    CHECK_NEAR(parse_number("16G", "x"), 16e9, 1e-3);
    CHECK_NEAR(parse_number("2meg", "x"), 2e6, 1e-9);
    CHECK_NEAR(parse_number("3m", "x"), 3e-3, 1e-15);
    CHECK_NEAR(parse_number("-1.5e-3", "x"), -1.5e-3, 1e-15);
    CHECK_NEAR(parse_number("+0.25", "x"), 0.25, 1e-15);
    CHECK_THROWS(parse_number("", "x"), "not a number");
    CHECK_THROWS(parse_number("1ps", "x"), "not a number");
    CHECK_THROWS(parse_number("nan", "x"), "not a finite");
    CHECK_THROWS(parse_number("abc", "x"), "not a number");
    CHECK_EQ(parse_integer("64", "x"), 64LL);
    CHECK_THROWS(parse_integer("6.4", "x"), "not an integer");
    CHECK_EQ(parse_unsigned("0x7f", "x"), std::uint64_t{127});
    CHECK_EQ(parse_unsigned("127", "x"), std::uint64_t{127});
    CHECK_THROWS(parse_unsigned("-1", "x"), "not an unsigned");
}

TEST(bit_files_parse_strictly) {
    const auto b = read_bits_file(case_file("sent_ok.txt"));
    CHECK_EQ(bits_to_string(b), std::string("011010011"));
    CHECK_THROWS(read_bits_file(case_file("sent_bad.txt")), "not 0 or 1");
    CHECK_THROWS(read_bits_file(case_file("empty.txt")), "no bits");
    CHECK_THROWS(read_bits_file(case_file("no_such_file.txt")), "cannot open");
}
