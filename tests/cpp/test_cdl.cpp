#define BOOST_TEST_MODULE cdl
#include <boost/test/unit_test.hpp>

#include "cdl/cdl.hpp"
#include "geom/error.hpp"

using namespace zgs;

namespace {

std::string case_file(const std::string& name)
{
    return std::string(ZGS_SOURCE_DIR) + "/tests/cases/cdl/" + name;
}

std::string read_error(const std::string& path)
{
    try {
        read_cdl(path);
    } catch (const ZgsError& error) {
        return error.what();
    }
    BOOST_FAIL("read_cdl did not fail on " + path);
    return {};
}

std::string parse_error(const std::string& text)
{
    try {
        parse_cdl(text, "inline.cdl");
    } catch (const ZgsError& error) {
        return error.what();
    }
    BOOST_FAIL("parse_cdl did not fail on:\n" + text);
    return {};
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

}  // namespace

BOOST_AUTO_TEST_CASE(continuation_and_multipliers)
{
    std::vector<Subckt> subckts = read_cdl(case_file("cells.cdl"));
    BOOST_TEST_REQUIRE(subckts.size() == 2u);

    const Subckt& inv = find_subckt(subckts, "zgs_test_inv");
    BOOST_TEST(inv.file == case_file("cells.cdl"));
    BOOST_TEST_REQUIRE(inv.ports.size() == 4u);
    BOOST_TEST(inv.ports[2].name == "VDD");
    BOOST_TEST(inv.ports[3].name == "VSS");
    BOOST_TEST_REQUIRE(inv.devices.size() == 2u);

    const Device& n = inv.devices[0];
    BOOST_TEST(n.name == "MN0");
    BOOST_TEST((n.type == MosType::N));
    BOOST_TEST(n.drain == "Y");
    BOOST_TEST(n.gate == "A");
    BOOST_TEST(n.source == "VSS");
    BOOST_TEST(n.bulk == "VSS");
    BOOST_TEST(n.w == 1480);
    BOOST_TEST(n.l == 130);
    BOOST_TEST(n.ng == 2);
    BOOST_TEST(n.m == 1);
    BOOST_TEST(n.line == 7);

    const Device& p = inv.devices[1];
    BOOST_TEST((p.type == MosType::P));
    BOOST_TEST(p.model == "sg13_lv_pmos");
    BOOST_TEST(p.w == 2240);
    BOOST_TEST(p.l == 130);
    BOOST_TEST(p.ng == 2);
    BOOST_TEST(p.m == 3);
    BOOST_TEST(p.line == 11);
}

BOOST_AUTO_TEST_CASE(pin_directions)
{
    std::vector<Subckt> subckts = read_cdl(case_file("cells.cdl"));
    const Subckt& inv = find_subckt(subckts, "zgs_test_inv");
    BOOST_TEST((inv.ports[0].direction == PinDirection::Input));
    BOOST_TEST((inv.ports[1].direction == PinDirection::Output));
    BOOST_TEST((inv.ports[2].direction == PinDirection::InOut));
    BOOST_TEST((inv.ports[3].direction == PinDirection::InOut));

    std::string message = parse_error(".SUBCKT c A Y\n*.PININFO A:I Z:O\n.ENDS\n");
    BOOST_TEST(contains(message, "inline.cdl:2:"), message);
    BOOST_TEST(contains(message, "Z"), message);
}

BOOST_AUTO_TEST_CASE(value_suffixes)
{
    std::vector<Subckt> subckts = read_cdl(case_file("cells.cdl"));
    const Subckt& sizes = find_subckt(subckts, "zgs_test_sizes");
    BOOST_TEST_REQUIRE(sizes.devices.size() == 3u);
    for (const Device& device : sizes.devices) {
        BOOST_TEST(device.w == 740, device.name);
        BOOST_TEST(device.l == 130, device.name);
        BOOST_TEST(device.model == "sg13_lv_nmos", device.name);
    }
    BOOST_TEST(sizes.devices[1].m == 2);
}

BOOST_AUTO_TEST_CASE(garbled_card)
{
    std::string message = read_error(case_file("garbled.cdl"));
    BOOST_TEST(contains(message, case_file("garbled.cdl") + ":5:"), message);
    BOOST_TEST(contains(message, "1.1.2u"), message);
}

BOOST_AUTO_TEST_CASE(unknown_model)
{
    std::string message = read_error(case_file("unknown_model.cdl"));
    BOOST_TEST(contains(message, ":2:"), message);
    BOOST_TEST(contains(message, "sg13_hv_nmos"), message);
}

BOOST_AUTO_TEST_CASE(missing_length)
{
    std::string message = read_error(case_file("missing_l.cdl"));
    BOOST_TEST(contains(message, ":3:"), message);
    BOOST_TEST(contains(message, "missing l"), message);
}

BOOST_AUTO_TEST_CASE(unterminated_subckt)
{
    std::string message = read_error(case_file("unterminated.cdl"));
    BOOST_TEST(contains(message, ":2:"), message);
    BOOST_TEST(contains(message, ".ENDS"), message);
}

BOOST_AUTO_TEST_CASE(other_errors)
{
    const char* const cases[][2] = {
        {".SUBCKT c A\nMN0 A A A sg13_lv_nmos w=1u l=130n\n.ENDS\n", "inline.cdl:2:"},
        {"MN0 A A A A sg13_lv_nmos w=1u l=130n\n", "inline.cdl:1:"},
        {".SUBCKT c A\nMN0 A A A A sg13_lv_nmos w=1u l=130n\nMN0 A A A A sg13_lv_nmos w=1u l=130n\n.ENDS\n",
         "inline.cdl:3:"},
        {".SUBCKT c A\nMN0 A A A A sg13_lv_nmos w=1u l=130n ng=0\n.ENDS\n", "inline.cdl:2:"},
        {"* nothing here\n\n", "inline.cdl:2:"},
    };
    for (const auto& [text, expected] : cases)
        BOOST_TEST(contains(parse_error(text), expected), text);

    std::vector<Subckt> subckts = read_cdl(case_file("cells.cdl"));
    try {
        find_subckt(subckts, "zgs_test_nand");
        BOOST_FAIL("find_subckt did not fail");
    } catch (const ZgsError& error) {
        BOOST_TEST(contains(error.what(), "zgs_test_nand"), error.what());
        BOOST_TEST(contains(error.what(), case_file("cells.cdl")), error.what());
    }
}

namespace {

std::string connection_error(const std::string& text)
{
    auto subckts = parse_cdl(text, "inline.cdl");
    try {
        check_connections(subckts.front());
    } catch (const ZgsError& error) {
        return error.what();
    }
    BOOST_FAIL("check_connections passed:\n" + text);
    return {};
}

const char* kInverter = ".SUBCKT inv A Y VDD VSS\n"
                        "MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n\n"
                        "MP0 Y A VDD VDD sg13_lv_pmos w=1120n l=130n\n";

}  // namespace

BOOST_AUTO_TEST_CASE(gate_nets_from_ports_and_drains_pass)
{
    std::string buffer = ".SUBCKT buf A X VDD VSS\n"
                         "MN0 n1 A VSS VSS sg13_lv_nmos w=740n l=130n\nMP0 n1 A VDD VDD sg13_lv_pmos w=1120n l=130n\n"
                         "MN1 X n1 VSS VSS sg13_lv_nmos w=740n l=130n\nMP1 X n1 VDD VDD sg13_lv_pmos w=1120n l=130n\n.ENDS\n";
    BOOST_CHECK_NO_THROW(check_connections(parse_cdl(buffer, "inline.cdl").front()));
    // a supply port that no device uses is still the rail
    std::string nmos_only = ".SUBCKT pull A Y VDD VSS\nMN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n\n.ENDS\n";
    BOOST_CHECK_NO_THROW(check_connections(parse_cdl(nmos_only, "inline.cdl").front()));
}

BOOST_AUTO_TEST_CASE(floating_gate_names_net_and_devices)
{
    std::string text = std::string(kInverter) + "MN1 Y G VSS VSS sg13_lv_nmos w=740n l=130n\n"
                                                "MP1 Y G VDD VDD sg13_lv_pmos w=1120n l=130n\n.ENDS\n";
    std::string what = connection_error(text);
    for (const char* part : {"inline.cdl", "inv", "net G", "MN1", "MP1", "floats"})
        BOOST_TEST(contains(what, part), part << " in " << what);
    BOOST_TEST(!contains(what, "MN0"), what);
}

BOOST_AUTO_TEST_CASE(signal_port_without_device)
{
    std::string text = ".SUBCKT inv A B Y VDD VSS\n" + std::string(kInverter).substr(std::string(kInverter).find('\n') + 1) +
                       ".ENDS\n";
    std::string what = connection_error(text);
    BOOST_TEST(contains(what, "port B reaches no device"), what);
}
