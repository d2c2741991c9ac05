#include "cdl/cdl.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <regex>
#include <set>
#include <sstream>

#include "geom/error.hpp"

namespace zgs {

namespace {

struct Card {
    std::string text;
    int line = 0;
};

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

class Reader {
public:
    explicit Reader(std::string file) : file_(std::move(file)) {}

    [[noreturn]] void fail(int line, const std::string& message) const
    {
        throw ZgsError(file_ + ":" + std::to_string(line) + ": " + message);
    }

    std::vector<Subckt> read(const std::string& text)
    {
        std::vector<Card> cards = join_lines(text);
        for (const Card& card : cards) {
            if (ended_)
                break;
            statement(card);
        }
        if (open_)
            fail(open_line_, "subcircuit " + current_.name + " has no .ENDS");
        if (subckts_.empty())
            fail(std::max(last_line_, 1), "no subcircuit found");
        return std::move(subckts_);
    }

private:
    // comments dropped, continuation lines joined to their card
    std::vector<Card> join_lines(const std::string& text)
    {
        std::vector<Card> cards;
        std::istringstream lines(text);
        std::string line;
        int number = 0;
        while (std::getline(lines, line)) {
            ++number;
            if (!line.empty() && line.back() == '\r')
                line.pop_back();
            std::size_t first = line.find_first_not_of(" \t");
            if (first == std::string::npos)
                continue;
            std::string body = line.substr(first);

            if (body[0] == '+') {
                if (cards.empty())
                    fail(number, "continuation line with nothing to continue");
                cards.back().text += " " + body.substr(1);
            } else if (body[0] == '*') {
                if (lower(words(body)[0]) == "*.pininfo")
                    cards.push_back({body, number});
            } else {
                cards.push_back({body, number});
            }
        }
        last_line_ = number;
        return cards;
    }

    static std::vector<std::string> words(const std::string& text)
    {
        static const std::regex spaced_equals(R"(\s*=\s*)");
        std::istringstream stream(std::regex_replace(text, spaced_equals, "="));
        std::vector<std::string> result;
        std::string word;
        while (stream >> word)
            result.push_back(word);
        return result;
    }

    void statement(const Card& card)
    {
        std::vector<std::string> w = words(card.text);
        std::string keyword = lower(w[0]);

        if (keyword == "*.pininfo")
            pininfo(card, w);
        else if (keyword == ".subckt")
            subckt(card, w);
        else if (keyword == ".ends")
            ends(card, w);
        else if (keyword == ".end")
            ended_ = true;
        else if (keyword == ".global")
            return;
        else if (keyword[0] == '.')
            fail(card.line, "unsupported statement " + w[0]);
        else if (keyword[0] == 'm')
            device(card, w);
        else
            fail(card.line, "unsupported card " + w[0] + ", only M cards are read");
    }

    void subckt(const Card& card, const std::vector<std::string>& w)
    {
        if (open_)
            fail(card.line, "nested .SUBCKT inside " + current_.name);
        if (w.size() < 2)
            fail(card.line, ".SUBCKT without a name");
        for (const Subckt& done : subckts_)
            if (done.name == w[1])
                fail(card.line, "duplicate subcircuit " + w[1]);

        current_ = Subckt{};
        current_.name = w[1];
        current_.file = file_;
        for (std::size_t i = 2; i < w.size(); ++i) {
            if (w[i].find('=') != std::string::npos)
                fail(card.line, "subcircuit parameter " + w[i] + " is not supported");
            for (const Port& port : current_.ports)
                if (port.name == w[i])
                    fail(card.line, "duplicate port " + w[i]);
            current_.ports.push_back({w[i], PinDirection::InOut});
        }
        open_ = true;
        open_line_ = card.line;
        device_lines_.clear();
    }

    void ends(const Card& card, const std::vector<std::string>& w)
    {
        if (!open_)
            fail(card.line, ".ENDS without .SUBCKT");
        if (w.size() > 1 && w[1] != current_.name)
            fail(card.line, ".ENDS " + w[1] + " closes subcircuit " + current_.name);
        subckts_.push_back(std::move(current_));
        open_ = false;
    }

    void pininfo(const Card& card, const std::vector<std::string>& w)
    {
        if (!open_)
            fail(card.line, "*.PININFO outside a subcircuit");

        for (std::size_t i = 1; i < w.size(); ++i) {
            const std::string& entry = w[i];
            std::size_t colon = entry.rfind(':');
            if (colon == std::string::npos || colon == 0 || colon + 2 != entry.size())
                fail(card.line, "*.PININFO entry " + entry + " is not NAME:I, NAME:O or NAME:B");
            std::string name = entry.substr(0, colon);
            PinDirection direction;
            switch (std::toupper(static_cast<unsigned char>(entry[colon + 1]))) {
            case 'I': direction = PinDirection::Input; break;
            case 'O': direction = PinDirection::Output; break;
            case 'B': direction = PinDirection::InOut; break;
            default: fail(card.line, "*.PININFO entry " + entry + " has an unknown direction");
            }
            auto port = std::find_if(current_.ports.begin(), current_.ports.end(),
                                     [&](const Port& p) { return p.name == name; });
            if (port == current_.ports.end())
                fail(card.line, "*.PININFO names " + name + ", which is not a port of " + current_.name);
            port->direction = direction;
        }
    }

    // metres with an optional SPICE scale suffix, returned in nanometres
    Coord length(const Card& card, const std::string& device, const std::string& name,
                 const std::string& text) const
    {
        static const std::regex number(R"(([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumk])?)",
                                       std::regex::icase);
        std::smatch match;
        if (!std::regex_match(text, match, number))
            fail(card.line, device + ": " + name + "=" + text + " is not a number");

        static const std::map<std::string, double> scales = {
            {"", 1.0}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
            {"m", 1e-3}, {"k", 1e3}, {"meg", 1e6},
        };
        double metres = std::strtod(match[1].str().c_str(), nullptr) * scales.at(lower(match[2]));
        double nanometres = metres * 1e9;
        if (!std::isfinite(nanometres) || std::llround(nanometres) <= 0)
            fail(card.line, device + ": " + name + "=" + text + " is not a positive length");
        return static_cast<Coord>(std::llround(nanometres));
    }

    int count(const Card& card, const std::string& device, const std::string& name, const std::string& text) const
    {
        static const std::regex digits(R"(\d{1,9})");
        if (!std::regex_match(text, digits) || std::stoi(text) <= 0)
            fail(card.line, device + ": " + name + "=" + text + " is not a positive integer");
        return std::stoi(text);
    }

    void device(const Card& card, const std::vector<std::string>& w)
    {
        const std::string& name = w[0];
        if (!open_)
            fail(card.line, "device " + name + " outside a subcircuit");
        auto seen = device_lines_.find(lower(name));
        if (seen != device_lines_.end())
            fail(card.line, "duplicate device " + name + " (first on line " + std::to_string(seen->second) + ")");

        // name, drain, gate, source, bulk, model
        std::size_t fields = 0;
        while (fields < w.size() && w[fields].find('=') == std::string::npos)
            ++fields;
        if (fields != 6)
            fail(card.line, name + ": expected 4 nodes and a model, found " +
                                std::to_string(fields < 2 ? 0 : fields - 2) + " nodes");

        Device result;
        result.name = name;
        result.line = card.line;
        result.drain = w[1];
        result.gate = w[2];
        result.source = w[3];
        result.bulk = w[4];
        result.model = lower(w[5]);
        if (result.model == "sg13_lv_nmos")
            result.type = MosType::N;
        else if (result.model == "sg13_lv_pmos")
            result.type = MosType::P;
        else
            fail(card.line, name + ": unknown model " + w[5] + ", expected sg13_lv_nmos or sg13_lv_pmos");

        // parameters
        std::set<std::string> given;
        for (std::size_t i = fields; i < w.size(); ++i) {
            std::size_t equals = w[i].find('=');
            if (equals == std::string::npos)
                fail(card.line, name + ": " + w[i] + " after the parameters");
            std::string key = lower(w[i].substr(0, equals));
            std::string value = w[i].substr(equals + 1);
            if (key.empty() || value.empty())
                fail(card.line, name + ": parameter " + w[i] + " is incomplete");
            if (!given.insert(key).second)
                fail(card.line, name + ": parameter " + key + " given twice");

            if (key == "w")
                result.w = length(card, name, key, value);
            else if (key == "l")
                result.l = length(card, name, key, value);
            else if (key == "ng")
                result.ng = count(card, name, key, value);
            else if (key == "m")
                result.m = count(card, name, key, value);
        }
        if (!given.count("w"))
            fail(card.line, name + ": missing w");
        if (!given.count("l"))
            fail(card.line, name + ": missing l");

        device_lines_.emplace(lower(name), card.line);
        current_.devices.push_back(std::move(result));
    }

    std::string file_;
    std::vector<Subckt> subckts_;
    Subckt current_;
    bool open_ = false;
    bool ended_ = false;
    int open_line_ = 0;
    int last_line_ = 0;
    std::map<std::string, int> device_lines_;
};

}  // namespace

std::vector<Subckt> parse_cdl(const std::string& text, const std::string& file_name)
{
    return Reader(file_name).read(text);
}

std::vector<Subckt> read_cdl(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw ZgsError(path + ":0: cannot open file");
    std::ostringstream text;
    text << in.rdbuf();
    return parse_cdl(text.str(), path);
}

const Subckt& find_subckt(const std::vector<Subckt>& subckts, const std::string& name)
{
    for (const Subckt& subckt : subckts)
        if (subckt.name == name)
            return subckt;

    std::vector<std::string> seen;
    std::string files;
    for (const Subckt& subckt : subckts) {
        if (std::find(seen.begin(), seen.end(), subckt.file) != seen.end())
            continue;
        seen.push_back(subckt.file);
        files += (files.empty() ? "" : ", ") + subckt.file;
    }
    throw ZgsError("cell " + name + " not found in " + (files.empty() ? std::string("an empty netlist") : files));
}

void check_connections(const Subckt& cell)
{
    std::set<std::string> ports, reached, diffusion;
    for (const Port& port : cell.ports)
        ports.insert(port.name);
    std::map<std::string, std::vector<std::string>> gated;
    for (const Device& d : cell.devices) {
        gated[d.gate].push_back(d.name);
        diffusion.insert(d.drain);
        diffusion.insert(d.source);
        reached.insert({d.drain, d.gate, d.source, d.bulk});
    }
    auto where = cell.file + ": " + cell.name + ": ";
    for (const auto& [net, devices] : gated) {
        if (diffusion.count(net) || ports.count(net))
            continue;
        std::string names;
        for (const std::string& device : devices)
            names += (names.empty() ? "" : ", ") + device;
        throw ZgsError(where + "net " + net + " reaches only gates (" + names +
                       ") and is neither a port nor a source or drain, so it floats");
    }
    // the rails carry the supplies whatever the devices use
    for (const Port& port : cell.ports)
        if (!is_supply(port.name) && !reached.count(port.name))
            throw ZgsError(where + "port " + port.name + " reaches no device");
}

}  // namespace zgs
