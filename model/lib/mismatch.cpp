// ----------------------------------------------------------------------------
// mismatch.cpp   Seeded threshold mismatch for transistor netlists
// ----------------------------------------------------------------------------
#include "mismatch.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>
#include <sstream>
#include <stdexcept>

namespace kg {

// ----------------------------------------------------------------------------
// Normal draws
// ----------------------------------------------------------------------------
// splitmix64 and the Box-Muller transform are spelled out here because
// std::normal_distribution differs between standard libraries.

NormalStream::NormalStream(std::uint64_t seed) : state_(seed) {}

std::uint64_t NormalStream::next_word()
{
    std::uint64_t z = (state_ += 0x9e3779b97f4a7c15ULL);
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

double NormalStream::uniform_open()
{
    return (double(next_word() >> 11) + 0.5) / 9007199254740992.0;
}

double NormalStream::next()
{
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    double radius = std::sqrt(-2.0 * std::log(uniform_open()));
    double angle = 2.0 * M_PI * uniform_open();
    spare_ = radius * std::sin(angle);
    has_spare_ = true;
    return radius * std::cos(angle);
}

// ----------------------------------------------------------------------------
// Netlist edit
// ----------------------------------------------------------------------------

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return char(std::tolower(c)); });
    return text;
}

std::vector<std::string> words(const std::string &line)
{
    std::vector<std::string> out;
    std::istringstream stream(line);
    std::string word;
    while (stream >> word)
        out.push_back(word);
    return out;
}

// The number after nfin=, which must be a plain positive integer
int fins_of(const std::string &statement, const std::string &where)
{
    std::string text = lower(statement);
    std::size_t at = text.find("nfin=");
    if (at == std::string::npos)
        throw std::runtime_error(where + ": no nfin");
    std::size_t begin = at + 5, end = begin;
    while (end < text.size() && std::isdigit((unsigned char)text[end]))
        ++end;
    if (end == begin || (end < text.size() && !std::isspace((unsigned char)text[end])))
        throw std::runtime_error(where + ": nfin is not a plain integer");
    int fins = std::stoi(text.substr(begin, end - begin));
    if (fins < 1)
        throw std::runtime_error(where + ": nfin must be at least 1");
    return fins;
}

}  // namespace

MismatchResult apply_mismatch(const std::string &netlist, const std::vector<std::string> &subckts,
                              std::uint64_t seed, double sigma_one_fin_v)
{
    if (subckts.empty())
        throw std::runtime_error("no subcircuit named for mismatch");
    if (!(sigma_one_fin_v > 0) || !std::isfinite(sigma_one_fin_v))
        throw std::runtime_error("mismatch sigma must be positive");

    std::set<std::string> wanted;
    for (const auto &name : subckts)
        wanted.insert(lower(name));

    std::vector<std::string> lines;
    {
        std::istringstream stream(netlist);
        std::string line;
        while (std::getline(stream, line))
            lines.push_back(line);
    }

    NormalStream normal(seed);
    MismatchResult result;
    std::set<std::string> found;
    std::string inside;

    for (std::size_t i = 0; i < lines.size(); ++i) {
        std::vector<std::string> first = words(lines[i]);
        std::string head = first.empty() ? "" : lower(first[0]);

        if (head == ".subckt") {
            if (first.size() < 2)
                throw std::runtime_error("line " + std::to_string(i + 1) + ": .subckt without a name");
            if (!inside.empty() && wanted.count(inside))
                throw std::runtime_error("line " + std::to_string(i + 1) + ": subcircuit inside " + inside);
            inside = lower(first[1]);
            if (wanted.count(inside)) {
                if (found.count(inside))
                    throw std::runtime_error("subcircuit " + inside + " is defined twice");
                found.insert(inside);
            }
            continue;
        }
        if (head == ".ends") {
            inside.clear();
            continue;
        }
        if (inside.empty() || !wanted.count(inside) || head.empty() || head[0] != 'n')
            continue;

        // The statement may run on over '+' lines; delvtrand goes on its last line
        std::size_t last = i;
        std::string statement = lines[i];
        while (last + 1 < lines.size()) {
            std::vector<std::string> next = words(lines[last + 1]);
            if (next.empty() || next[0][0] != '+')
                break;
            ++last;
            statement += " " + lines[last].substr(lines[last].find('+') + 1);
        }
        std::size_t comment = statement.find('$');
        std::string body = comment == std::string::npos ? statement : statement.substr(0, comment);
        std::string where = inside + "." + first[0];
        if (lower(body).find("delvtrand") != std::string::npos)
            throw std::runtime_error(where + ": already carries delvtrand");

        DeviceShift shift;
        shift.subckt = inside;
        shift.device = first[0];
        shift.fins = fins_of(body, where);
        shift.delvtrand_v = sigma_one_fin_v / std::sqrt(double(shift.fins)) * normal.next();
        result.shifts.push_back(shift);

        char value[64];
        std::snprintf(value, sizeof value, " delvtrand=%.6e", shift.delvtrand_v);
        std::string &target = lines[last];
        std::size_t mark = target.find('$');
        if (mark == std::string::npos) {
            target += value;
        } else {
            std::size_t end = mark;
            while (end > 0 && std::isspace((unsigned char)target[end - 1]))
                --end;
            target.insert(end, value);
        }
        i = last;
    }

    for (const auto &name : wanted)
        if (!found.count(name))
            throw std::runtime_error("no subcircuit " + name + " in the netlist");
    if (result.shifts.empty())
        throw std::runtime_error("the named subcircuits hold no device");

    for (const auto &line : lines)
        result.netlist += line + "\n";
    return result;
}

}  // namespace kg
