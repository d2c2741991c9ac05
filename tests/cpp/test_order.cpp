#define BOOST_TEST_MODULE order
#include <boost/test/unit_test.hpp>

#include <set>
#include <string>
#include <vector>

#include "geom/error.hpp"
#include "place/order.hpp"

using zgs::Finger;
using zgs::MosType;
using zgs::RowOrder;

namespace {

Finger finger(MosType type, const std::string& device, const std::string& gate, const std::string& left,
              const std::string& right, zgs::Coord w = 500)
{
    Finger f;
    f.device = device;
    f.type = type;
    f.gate = gate;
    f.left = left;
    f.right = right;
    f.w = w;
    f.l = 130;
    return f;
}

Finger nmos(const std::string& device, const std::string& gate, const std::string& left, const std::string& right)
{
    return finger(MosType::N, device, gate, left, right);
}

Finger pmos(const std::string& device, const std::string& gate, const std::string& left, const std::string& right)
{
    return finger(MosType::P, device, gate, left, right);
}

std::string left_net(const Finger& f, bool flipped) { return flipped ? f.right : f.left; }
std::string right_net(const Finger& f, bool flipped) { return flipped ? f.left : f.right; }

// every finger once, and neighbours in an island share a net
bool is_cover(const RowOrder& order, const std::vector<Finger>& fingers)
{
    std::multiset<size_t> seen;
    for (const auto& island : order.islands) {
        if (island.empty())
            return false;
        for (size_t i = 0; i < island.size(); ++i) {
            seen.insert(island[i].index);
            if (island[i].index >= fingers.size())
                return false;
            if (i > 0 && right_net(fingers[island[i - 1].index], island[i - 1].flipped) !=
                             left_net(fingers[island[i].index], island[i].flipped))
                return false;
        }
    }
    std::multiset<size_t> all;
    for (size_t i = 0; i < fingers.size(); ++i)
        all.insert(i);
    return seen == all;
}

std::vector<std::string> gate_sequence(const RowOrder& order, const std::vector<Finger>& fingers)
{
    std::vector<std::string> gates;
    for (const auto& island : order.islands)
        for (const auto& f : island)
            gates.push_back(fingers[f.index].gate);
    return gates;
}

int breaks(const RowOrder& order) { return order.islands.empty() ? 0 : static_cast<int>(order.islands.size()) - 1; }

bool same_order(const RowOrder& a, const RowOrder& b)
{
    if (a.islands.size() != b.islands.size())
        return false;
    for (size_t k = 0; k < a.islands.size(); ++k) {
        if (a.islands[k].size() != b.islands[k].size())
            return false;
        for (size_t i = 0; i < a.islands[k].size(); ++i)
            if (a.islands[k][i].index != b.islands[k][i].index || a.islands[k][i].flipped != b.islands[k][i].flipped)
                return false;
    }
    return true;
}

std::vector<Finger> series(int devices)
{
    std::vector<Finger> row;
    for (int i = 0; i < devices; ++i)
        row.push_back(nmos("M" + std::to_string(i), "G" + std::to_string(i), "n" + std::to_string(i),
                           "n" + std::to_string(i + 1)));
    return row;
}

// triangle with three tails: six odd vertices
std::vector<Finger> six_devices()
{
    return {nmos("M1", "A", "VSS", "a"), nmos("M2", "B", "a", "b"), nmos("M3", "C", "b", "VSS"),
            nmos("M4", "D", "a", "c"),   nmos("M5", "E", "d", "b"), nmos("M6", "F", "VSS", "e")};
}

}  // namespace

BOOST_AUTO_TEST_CASE(inverter_chain_flips_a_finger)
{
    std::vector<Finger> n = {nmos("MN1", "A", "VSS", "Y1"), nmos("MN2", "Y1", "VSS", "Y2")};
    auto pair = zgs::order_rows(n, {}, {}, {"Y1", "Y2"});
    BOOST_TEST(pair.exact);
    BOOST_TEST(is_cover(pair.n, n));
    BOOST_REQUIRE(pair.n.islands.size() == 1u);
    const auto& island = pair.n.islands[0];
    BOOST_TEST(island[0].flipped != island[1].flipped);
    BOOST_TEST(right_net(n[island[0].index], island[0].flipped) == "VSS");
    BOOST_TEST(pair.score.breaks == 0);
}

BOOST_AUTO_TEST_CASE(two_fingers_share_their_drain)
{
    std::vector<Finger> n = {nmos("M1", "A", "VSS", "Y"), nmos("M1", "A", "Y", "VSS"), nmos("M2", "B", "VSS", "Z")};
    auto pair = zgs::order_rows(n, {}, {}, {"Y", "Z"});
    BOOST_TEST(is_cover(pair.n, n));
    BOOST_REQUIRE(pair.n.islands.size() == 1u);
    const auto& island = pair.n.islands[0];
    bool back_to_back = false;
    for (size_t i = 1; i < island.size(); ++i)
        if (n[island[i - 1].index].device == "M1" && n[island[i].index].device == "M1")
            back_to_back = right_net(n[island[i - 1].index], island[i - 1].flipped) == "Y";
    BOOST_TEST(back_to_back);
}

BOOST_AUTO_TEST_CASE(series_stack_steps_over_an_uncontacted_node)
{
    std::vector<Finger> n = {nmos("M1", "A", "Y", "x"), nmos("M2", "B", "x", "VSS")};
    auto pair = zgs::order_rows(n, {}, {}, {"Y"});
    BOOST_TEST(pair.score.breaks == 0);
    BOOST_TEST(pair.score.columns == 2 + 1 + 2);

    // a port, or a third side, needs the contact
    BOOST_TEST(zgs::order_rows(n, {}, {}, {"Y", "x"}).score.columns == 2 + 2 + 2);
    n.push_back(nmos("M3", "C", "x", "VSS"));
    auto wider = zgs::order_rows(n, {}, {}, {"Y", "VSS"});
    BOOST_TEST(wider.score.breaks == 0);
    BOOST_TEST(wider.score.columns == 2 + 2 + 2 + 2);
}

BOOST_AUTO_TEST_CASE(four_odd_vertices_give_one_break)
{
    std::vector<Finger> n = {nmos("M1", "A", "VSS", "n1"), nmos("M2", "B", "VSS", "n2"), nmos("M3", "C", "n3", "VSS")};
    auto pair = zgs::order_rows(n, {}, {1, 2, 3}, {"n1", "n2", "n3"});
    BOOST_TEST(is_cover(pair.n, n));
    BOOST_TEST(breaks(pair.n) == 1);
    BOOST_TEST(pair.score.breaks == 1);
    BOOST_TEST(pair.score.columns == 2 + 2 + 3 + 2);
}

BOOST_AUTO_TEST_CASE(domino_xor_needs_no_break)
{
    std::vector<Finger> n = {nmos("MF", "CK", "F", "VSS"),  nmos("M1", "A", "X", "m1"), nmos("M2", "B_N", "m1", "F"),
                             nmos("M3", "A_N", "X", "m2"), nmos("M4", "B", "m2", "F")};
    std::vector<Finger> p = {pmos("MP", "CK", "VDD", "X"), pmos("MK", "Y", "X", "VDD"), pmos("MO", "X", "VDD", "Y")};
    auto pair = zgs::order_rows(n, p, {}, {"X", "Y"});
    BOOST_TEST(pair.exact);
    BOOST_TEST(is_cover(pair.n, n));
    BOOST_TEST(is_cover(pair.p, p));
    BOOST_TEST(pair.score.breaks == 0);
}

BOOST_AUTO_TEST_CASE(nand2_aligns_both_gates)
{
    std::vector<Finger> n = {nmos("MN1", "A", "Y", "x"), nmos("MN2", "B", "x", "VSS")};
    for (auto p : {std::vector<Finger>{pmos("MP1", "A", "VDD", "Y"), pmos("MP2", "B", "Y", "VDD")},
                   std::vector<Finger>{pmos("MP2", "B", "Y", "VDD"), pmos("MP1", "A", "VDD", "Y")}}) {
        auto pair = zgs::order_rows(n, p, {}, {"Y", "VDD", "VSS"});
        BOOST_TEST(pair.score.breaks == 0);
        BOOST_TEST(pair.score.misaligned == 0);
        BOOST_TEST(gate_sequence(pair.n, n) == gate_sequence(pair.p, p));
        BOOST_TEST(pair.score.columns == 2 + 2 + 2);
    }
}

// the cheaper start is a contacted net, so that both uncontacted nodes are stepped over
BOOST_AUTO_TEST_CASE(cycle_starts_where_columns_are_least)
{
    std::vector<Finger> n = {nmos("M1", "A", "X", "m1"), nmos("M2", "B", "m1", "F"), nmos("M3", "C", "F", "m2"),
                             nmos("M4", "D", "m2", "X")};
    std::vector<Finger> reversed(n.rbegin(), n.rend());
    for (const auto& row : {n, reversed}) {
        auto pair = zgs::order_rows(row, {}, {}, {"X", "F"});
        BOOST_TEST(pair.score.breaks == 0);
        BOOST_TEST(pair.score.columns == 2 + 1 + 2 + 1 + 2);
    }
}

// both A fingers neighbour each other whatever the input order
BOOST_AUTO_TEST_CASE(ties_go_to_the_least_density)
{
    std::vector<Finger> n = {finger(MosType::N, "M1", "A", "X", "F", 500), finger(MosType::N, "M2", "B", "X", "F", 500),
                             finger(MosType::N, "M3", "A", "X", "F", 1000)};
    std::vector<Finger> reversed(n.rbegin(), n.rend());
    for (const auto& row : {n, reversed}) {
        auto pair = zgs::order_rows(row, {}, {}, {"X", "F"});
        BOOST_TEST(pair.score.breaks == 0);
        auto gates = gate_sequence(pair.n, row);
        BOOST_TEST(gates[1] == "A");
        BOOST_TEST(gates[0] != gates[2]);
    }
}

BOOST_AUTO_TEST_CASE(score_compares_field_by_field)
{
    using zgs::OrderScore;
    OrderScore base{1, 10, 2, 50};
    for (int field = 0; field < 4; ++field) {
        OrderScore more = base;
        if (field == 0)
            more.breaks += 1;
        if (field == 1)
            more.columns += 1;
        if (field == 2)
            more.misaligned += 1;
        if (field == 3)
            more.density += 1;
        BOOST_TEST((base < more));
        BOOST_TEST(!(more < base));
    }
    BOOST_TEST(!(base < base));
    BOOST_TEST((OrderScore{0, 20, 5, 90} < OrderScore{1, 10, 2, 50}));
    BOOST_TEST((OrderScore{1, 9, 5, 90} < OrderScore{1, 10, 2, 50}));
    BOOST_TEST((OrderScore{1, 10, 1, 90} < OrderScore{1, 10, 2, 50}));
}

BOOST_AUTO_TEST_CASE(exact_and_greedy_agree_on_breaks)
{
    auto n = six_devices();
    auto exact = zgs::order_rows(n, {}, {}, {});
    zgs::OrderOptions options;
    options.exact_limit = 0;
    auto greedy = zgs::order_rows(n, {}, {}, {}, options);
    BOOST_TEST(exact.exact);
    BOOST_TEST(!greedy.exact);
    BOOST_TEST(is_cover(greedy.n, n));
    BOOST_TEST(exact.score.breaks == 2);
    BOOST_TEST(greedy.score.breaks == exact.score.breaks);
}

BOOST_AUTO_TEST_CASE(exact_limit_counts_devices)
{
    std::vector<Finger> n = {nmos("M1", "A", "Y", "x"), nmos("M1", "A", "x", "Y"), nmos("M2", "B", "Y", "VSS"),
                             nmos("M3", "C", "VSS", "z")};
    zgs::OrderOptions options;
    options.exact_limit = 3;
    BOOST_TEST(zgs::order_rows(n, {}, {}, {}, options).exact);
    options.exact_limit = 2;
    auto greedy = zgs::order_rows(n, {}, {}, {}, options);
    BOOST_TEST(!greedy.exact);
    BOOST_TEST(is_cover(greedy.n, n));
}

// far more tied orders than the search looks through
BOOST_AUTO_TEST_CASE(wide_or_row_stays_exact)
{
    std::vector<Finger> n = {nmos("MF", "CK", "F", "VSS")};
    for (int i = 0; i < 11; ++i)
        n.push_back(nmos("M" + std::to_string(i), "G" + std::to_string(i), "X", "F"));
    auto pair = zgs::order_rows(n, {}, {}, {"X", "VSS"});
    BOOST_TEST(pair.exact);
    BOOST_TEST(is_cover(pair.n, n));
    BOOST_TEST(pair.score.breaks == 0);
    BOOST_TEST(pair.score.columns == 2 + 11 * 2 + 2);
}

BOOST_AUTO_TEST_CASE(one_greedy_iteration_is_enough_for_a_stack)
{
    auto n = series(4);
    zgs::OrderOptions options;
    options.exact_limit = 0;
    options.greedy_iterations = 1;
    auto pair = zgs::order_rows(n, {}, {}, {}, options);
    BOOST_TEST(!pair.exact);
    BOOST_TEST(is_cover(pair.n, n));
    BOOST_TEST(pair.score.breaks == 0);
}

BOOST_AUTO_TEST_CASE(long_stack_is_ordered_greedily)
{
    auto n = series(16);
    auto pair = zgs::order_rows(n, {}, {}, {});
    BOOST_TEST(!pair.exact);
    BOOST_TEST(is_cover(pair.n, n));
    BOOST_TEST(pair.score.breaks == 0);
}

BOOST_AUTO_TEST_CASE(same_input_same_order)
{
    auto n = six_devices();
    std::vector<Finger> p = {pmos("MP1", "A", "VDD", "a"), pmos("MP2", "B", "a", "VDD"), pmos("MP3", "E", "VDD", "b")};
    zgs::OrderOptions greedy;
    greedy.exact_limit = 0;
    for (const auto& options : {zgs::OrderOptions{}, greedy}) {
        auto first = zgs::order_rows(n, p, {}, {"a"}, options);
        auto second = zgs::order_rows(n, p, {}, {"a"}, options);
        BOOST_TEST(same_order(first.n, second.n));
        BOOST_TEST(same_order(first.p, second.p));
        BOOST_TEST(!(first.score < second.score));
        BOOST_TEST(!(second.score < first.score));
    }
}

BOOST_AUTO_TEST_CASE(shorted_finger_needs_a_gate)
{
    std::vector<Finger> n = {nmos("M1", "A", "VSS", "Y"), nmos("MD", "VSS", "Y", "Y")};
    auto pair = zgs::order_rows(n, {}, {}, {"Y"});
    BOOST_TEST(is_cover(pair.n, n));
    BOOST_TEST(pair.score.breaks == 0);
    n[1].gate = "";
    BOOST_CHECK_THROW(zgs::order_rows(n, {}, {}, {"Y"}), zgs::ZgsError);
}

BOOST_AUTO_TEST_CASE(empty_rows_give_empty_orders)
{
    auto pair = zgs::order_rows({}, {}, {}, {});
    BOOST_TEST(pair.n.islands.empty());
    BOOST_TEST(pair.p.islands.empty());
    BOOST_TEST(pair.score.columns == 0);
}

BOOST_AUTO_TEST_CASE(garbled_input_throws)
{
    std::vector<Finger> n = {nmos("M1", "A", "", "VSS")};
    BOOST_CHECK_THROW(zgs::order_rows(n, {}, {}, {}), zgs::ZgsError);
    BOOST_CHECK_THROW(zgs::order_rows({nmos("M1", "", "Y", "VSS")}, {}, {}, {}), zgs::ZgsError);
    BOOST_CHECK_THROW(zgs::order_rows({pmos("M1", "A", "Y", "VDD")}, {}, {}, {}), zgs::ZgsError);
    BOOST_CHECK_THROW(zgs::order_rows({nmos("M1", "A", "Y", "VSS"), nmos("M1", "B", "Y", "VSS")}, {}, {}, {}),
                      zgs::ZgsError);
    BOOST_CHECK_THROW(zgs::order_rows({nmos("M1", "A", "Y", "VSS")}, {pmos("M1", "A", "Y", "VDD")}, {}, {}),
                      zgs::ZgsError);
    BOOST_CHECK_THROW(zgs::order_rows({nmos("M1", "A", "Y", "VSS")}, {}, {}, {""}), zgs::ZgsError);
    BOOST_CHECK_THROW(zgs::order_rows({nmos("M1", "A", "Y", "VSS")}, {}, {0, 2, 3}, {}), zgs::ZgsError);
    zgs::OrderOptions options;
    options.greedy_iterations = 0;
    BOOST_CHECK_THROW(zgs::order_rows({nmos("M1", "A", "Y", "VSS")}, {}, {}, {}, options), zgs::ZgsError);
}
