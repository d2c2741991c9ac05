// CDL netlist reader: subcircuits of sg13_lv_nmos and sg13_lv_pmos devices.
#pragma once

#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "geom/layout.hpp"

namespace zgs {

enum class MosType { N, P };

struct Device {
    std::string name;              // MN0
    MosType type = MosType::N;
    std::string model;             // sg13_lv_nmos
    std::string drain, gate, source, bulk;
    Coord w = 0;                   // total width over all fingers, nm
    Coord l = 0;                   // nm
    int ng = 1;                    // fingers
    int m = 1;                     // parallel copies
    int line = 0;                  // first line of the card
};

struct Port {
    std::string name;
    PinDirection direction = PinDirection::InOut;
};

struct Subckt {
    std::string name;
    std::string file;
    std::vector<Port> ports;       // in .SUBCKT order, directions from .PININFO
    std::vector<Device> devices;
};

// Every failure throws ZgsError with "file:line: message".
std::vector<Subckt> read_cdl(const std::string& path);
std::vector<Subckt> parse_cdl(const std::string& text, const std::string& file_name);

// the subcircuit of that name, or ZgsError
const Subckt& find_subckt(const std::vector<Subckt>& subckts, const std::string& name);

// ZgsError for a net that reaches only gates and is not a port, and for a signal port that
// reaches no device, each named with its devices
void check_connections(const Subckt& cell);

}  // namespace zgs
