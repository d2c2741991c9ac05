#define BOOST_TEST_MODULE geom
#include <boost/test/unit_test.hpp>

#include <ostream>
#include <vector>

#include "geom/geom.hpp"
#include "geom/merge.hpp"

namespace zgs {

std::ostream& operator<<(std::ostream& out, const Rect& r)
{
    return out << "(" << r.x0 << ", " << r.y0 << ")-(" << r.x1 << ", " << r.y1 << ")";
}

}  // namespace zgs

using namespace zgs;

namespace {

bool overlaps_along_an_edge(const Rect& a, const Rect& b)
{
    Coord x = std::min(a.x1, b.x1) - std::max(a.x0, b.x0);
    Coord y = std::min(a.y1, b.y1) - std::max(a.y0, b.y0);
    return x >= 0 && y >= 0 && x + y > 0;
}

}  // namespace

BOOST_AUTO_TEST_CASE(grid_rounding_both_ways)
{
    BOOST_TEST(grid_floor(17, 5) == 15);
    BOOST_TEST(grid_floor(15, 5) == 15);
    BOOST_TEST(grid_floor(-7, 5) == -10);
    BOOST_TEST(grid_ceil(11, 10) == 20);
    BOOST_TEST(grid_ceil(-7, 5) == -5);
    BOOST_TEST(grid_ceil(20, 10) == 20);
}

// a size of an odd number of steps sits half a step low, its edges on the grid
BOOST_AUTO_TEST_CASE(centred_box_keeps_size_and_grid)
{
    Rect gate = centred(240, 1000, 130, 130, 10);
    BOOST_TEST(gate == (Rect{170, 930, 300, 1060}));
    BOOST_TEST(centred(240, 1000, 130, 130, 5) == (Rect{175, 935, 305, 1065}));
    Rect via = centred(480, 420, 190, 210, 10);
    BOOST_TEST(via.width() == 190);
    BOOST_TEST(via.height() == 210);
    BOOST_TEST(via.x0 % 10 == 0);
    BOOST_TEST(via.y0 % 10 == 0);
}

// corner to corner at 0.1761 um is below 0.18 um, at 0.1803 um it is not
BOOST_AUTO_TEST_CASE(corner_gap_either_side_of_the_spacing)
{
    Rect a{0, 0, 200, 200};
    BOOST_TEST(narrow_gaps({a, {300, 345, 500, 545}}, 180).size() == 1u);
    BOOST_TEST(narrow_gaps({a, {300, 350, 500, 550}}, 180).empty());
    BOOST_TEST(narrow_gaps({a, {300, 345, 500, 545}}, 175).empty());
}

// two edges that meet end to end leave a gap of no width that still counts
BOOST_AUTO_TEST_CASE(gap_between_edges_meeting_end_to_end)
{
    BOOST_TEST(narrow_gaps({{0, 0, 200, 200}, {200, 300, 400, 500}}, 180).size() == 1u);
    BOOST_TEST(narrow_gaps({{0, 0, 200, 200}, {200, 380, 400, 580}}, 180).empty());
}

// metal of the same net inside the gap shields the two corners from each other
BOOST_AUTO_TEST_CASE(shielded_corner_is_no_gap)
{
    std::vector<Rect> stem_and_bar = {{0, 0, 200, 200}, {-400, 200, 600, 330}, {275, 330, 475, 600}};
    BOOST_TEST(narrow_gaps(stem_and_bar, 180).empty());
}

// a notch inside one shape is a gap; closing fills it
BOOST_AUTO_TEST_CASE(notch_in_one_shape)
{
    std::vector<Rect> u = {{0, 0, 600, 200}, {0, 200, 200, 600}, {375, 200, 600, 600}};
    BOOST_TEST(narrow_gaps(u, 180).size() == 1u);
    BOOST_TEST(narrow_gaps(close_gaps(u, 180), 180).empty());
    BOOST_TEST(narrow_gaps(u, 175).empty());
}

BOOST_AUTO_TEST_CASE(closing_leaves_corner_gaps_open)
{
    std::vector<Rect> corner = {{0, 0, 200, 200}, {240, 330, 440, 530}};
    BOOST_TEST(narrow_gaps(close_gaps(corner, 210), 210).size() == 1u);
}

BOOST_AUTO_TEST_CASE(bridges_join_both_sides)
{
    Rect a{0, 0, 200, 200}, b{300, 345, 500, 545};
    std::vector<Rect> options = bridges(a, b, 160);
    BOOST_TEST_REQUIRE(!options.empty());
    BOOST_TEST(options.front() == (Rect{40, 40, 460, 505}));
    for (const Rect& joint : options) {
        BOOST_TEST(joint.width() >= 160);
        BOOST_TEST(joint.height() >= 160);
        BOOST_TEST(overlaps_along_an_edge(joint, a));
        BOOST_TEST(overlaps_along_an_edge(joint, b));
        BOOST_TEST(narrow_gaps({a, b, joint}, 180).empty());
    }
}

// a thin side cannot be reached into deeper than it is
BOOST_AUTO_TEST_CASE(bridge_into_a_thin_piece)
{
    Rect thin{0, 0, 300, 25}, wide{315, 180, 1000, 340};
    std::vector<Rect> options = bridges(thin, wide, 160);
    BOOST_TEST_REQUIRE(!options.empty());
    BOOST_TEST(options.front() == (Rect{140, 0, 475, 340}));
    for (const Rect& joint : options) {
        BOOST_TEST(joint.y0 >= thin.y0);
        BOOST_TEST(joint.width() >= 160);
        BOOST_TEST(joint.height() >= 160);
        BOOST_TEST(overlaps_along_an_edge(joint, thin));
        BOOST_TEST(overlaps_along_an_edge(joint, wide));
    }
}

// two pieces that span less than the least width between them give no bridge
BOOST_AUTO_TEST_CASE(no_bridge_below_the_width)
{
    BOOST_TEST(bridges({0, 0, 50, 50}, {60, 60, 110, 110}, 115).empty());
    BOOST_TEST(!bridges({0, 0, 50, 50}, {60, 60, 110, 110}, 110).empty());
}

// two pieces that overlap only at their corners leave a neck; a full overlap does not
BOOST_AUTO_TEST_CASE(neck_at_overlapping_corners)
{
    Rect a{0, 0, 130, 500}, b{85, 460, 500, 590};
    auto necks = zgs::narrow_necks({a, b}, 130);
    BOOST_TEST_REQUIRE(necks.size() == 1u);
    BOOST_TEST((necks[0] == Rect{85, 460, 130, 500}));
    BOOST_TEST(zgs::narrow_necks({b, a}, 130).size() == 1u);
    // an L joint whose pieces share a full square has no neck
    BOOST_TEST(zgs::narrow_necks({{0, 0, 130, 500}, {0, 370, 500, 500}}, 130).empty());
    // at the width the neck is legal, one step narrower it is not
    BOOST_TEST(zgs::narrow_necks({{0, 0, 130, 500}, {130 - 78, 500 - 104, 500, 600}}, 130).empty());
    BOOST_TEST(zgs::narrow_necks({{0, 0, 130, 500}, {130 - 77, 500 - 104, 500, 600}}, 130).size() == 1u);
}

// a thin strip between two pieces is a neck, although its midline runs along their edges
BOOST_AUTO_TEST_CASE(neck_of_a_thin_strip)
{
    std::vector<Rect> parts{{0, 0, 200, 400}, {200, 100, 450, 150}, {450, 0, 650, 400}};
    BOOST_TEST(!zgs::narrow_necks(parts, 160).empty());
    BOOST_TEST(zgs::narrow_necks({{0, 0, 200, 400}, {200, 100, 450, 260}, {450, 0, 650, 400}}, 160).empty());
}

// a thin bar between two offset pieces: its long sides face each other closer than the width
BOOST_AUTO_TEST_CASE(neck_of_a_thin_bar)
{
    std::vector<Rect> z{{1775, 1155, 2065, 1365}, {1775, 1365, 1825, 1575}, {1535, 1575, 1825, 1785}};
    auto necks = zgs::narrow_necks(z, 160);
    BOOST_TEST_REQUIRE(!necks.empty());
    BOOST_TEST(std::any_of(necks.begin(), necks.end(), [](const Rect& n) { return n == Rect{1775, 1365, 1825, 1575}; }));
    // the same bar at the width is legal
    BOOST_TEST(zgs::narrow_necks({{1775, 1155, 2065, 1365}, {1775, 1365, 1935, 1575}, {1535, 1575, 1935, 1785}}, 160).empty());
}
