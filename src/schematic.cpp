// dalyx schematic reader

#include "io.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace dalyx {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

// One logical line after joining its continuation lines.
struct Statement {
    std::size_t line = 0;
    std::vector<std::string> tokens;
};

std::string where(std::size_t line, const std::string &path) {
    return "line " + std::to_string(line) + " of " + path;
}

// Parse a length with an optional SPICE scale (u, n, p or m) into metres.
double parse_length(const std::string &text, std::size_t line, const std::string &path) {
    const char *begin = text.c_str();
    char *end = nullptr;
    double value = std::strtod(begin, &end);
    std::string suffix = lower(end);
    double scale = 1.0;
    if (suffix == "u")
        scale = 1e-6;
    else if (suffix == "n")
        scale = 1e-9;
    else if (suffix == "p")
        scale = 1e-12;
    else if (suffix == "m")
        scale = 1e-3;
    else if (!suffix.empty())
        throw Error("bad number '" + text + "' in " + where(line, path));
    if (end == begin || !std::isfinite(value) || value <= 0)
        throw Error("bad number '" + text + "' in " + where(line, path));
    return value * scale;
}

int parse_count(const std::string &text, std::size_t line, const std::string &path) {
    const char *begin = text.c_str();
    char *end = nullptr;
    long value = std::strtol(begin, &end, 10);
    if (end == begin || *end != '\0' || value < 1 || value > 1000)
        throw Error("bad count '" + text + "' in " + where(line, path));
    return static_cast<int>(value);
}

std::vector<Statement> read_statements(const std::string &path) {
    std::ifstream in(path);
    if (!in)
        throw Error("cannot open " + path);

    std::vector<Statement> statements;
    std::string text;
    std::size_t number = 0;
    while (std::getline(in, text)) {
        ++number;
        if (!text.empty() && text.back() == '\r')
            text.pop_back();

        // Join "name = value" into one token
        std::string spaced;
        for (std::size_t index = 0; index < text.size(); ++index) {
            if (text[index] == '=') {
                while (!spaced.empty() && std::isspace(static_cast<unsigned char>(spaced.back())))
                    spaced.pop_back();
                spaced += '=';
                while (index + 1 < text.size() && std::isspace(static_cast<unsigned char>(text[index + 1])))
                    ++index;
                continue;
            }
            spaced += text[index];
        }

        std::istringstream words(spaced);
        std::vector<std::string> tokens;
        std::string word;
        while (words >> word)
            tokens.push_back(word);
        if (tokens.empty() || tokens[0][0] == '*')
            continue;

        if (tokens[0][0] == '+') {
            if (statements.empty())
                throw Error("continuation without a line to continue in " + where(number, path));
            tokens[0].erase(0, 1);
            for (const std::string &token : tokens)
                if (!token.empty())
                    statements.back().tokens.push_back(token);
            continue;
        }
        statements.push_back(Statement{number, tokens});
    }
    return statements;
}

Device read_device(const Statement &statement, const std::string &path) {
    const std::vector<std::string> &tokens = statement.tokens;
    const std::string &name = tokens[0];
    std::size_t positional = 0;
    while (positional < tokens.size() && tokens[positional].find('=') == std::string::npos)
        ++positional;

    // Check the model, the last word before the parameters
    Device device;
    device.name = name;
    std::string model = positional > 1 ? lower(tokens[positional - 1]) : "";
    if (model == "sg13_lv_nmos")
        device.type = Channel::N;
    else if (model == "sg13_lv_pmos")
        device.type = Channel::P;
    else
        throw Error("unknown device '" + name + "' in " + where(statement.line, path) + ": model '" +
                    (positional > 1 ? tokens[positional - 1] : "") + "' is neither sg13_lv_nmos nor sg13_lv_pmos");
    if (positional < 6)
        throw Error("device '" + name + "' has too few nodes in " + where(statement.line, path));
    if (positional > 6)
        throw Error("device '" + name + "' has too many nodes in " + where(statement.line, path));
    device.drain = tokens[1];
    device.gate = tokens[2];
    device.source = tokens[3];
    device.bulk = tokens[4];

    // Read the parameters
    std::set<std::string> seen;
    for (std::size_t index = 6; index < tokens.size(); ++index) {
        std::size_t equals = tokens[index].find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == tokens[index].size())
            throw Error("cannot parse parameter '" + tokens[index] + "' in " + where(statement.line, path));
        std::string key = lower(tokens[index].substr(0, equals));
        std::string value = tokens[index].substr(equals + 1);
        if (!seen.insert(key).second)
            throw Error("parameter '" + key + "' given twice in " + where(statement.line, path));

        if (key == "w")
            device.w = to_nm(parse_length(value, statement.line, path) * 1e6);
        else if (key == "l")
            device.l = to_nm(parse_length(value, statement.line, path) * 1e6);
        else if (key == "ng")
            device.ng = parse_count(value, statement.line, path);
        else if (key == "m") {
            if (parse_count(value, statement.line, path) != 1)
                throw Error("device '" + name + "' has m=" + value + " in " + where(statement.line, path) +
                            "; only m=1 is drawn");
        } else if (key == "ad" || key == "as" || key == "pd" || key == "ps" || key == "nrd" || key == "nrs") {
            // Diffusion areas and perimeters follow from the drawn layout.
            continue;
        } else
            throw Error("unknown parameter '" + key + "' in " + where(statement.line, path));
    }
    if (device.w == 0 || device.l == 0)
        throw Error("device '" + name + "' needs w and l in " + where(statement.line, path));
    return device;
}

}  // namespace

Schematic read_schematic(const std::string &path) {
    std::vector<Statement> statements = read_statements(path);

    Schematic schematic;
    std::size_t opened = 0;   // line of .subckt
    bool closed = false;
    for (const Statement &statement : statements) {
        const std::vector<std::string> &tokens = statement.tokens;
        std::string head = lower(tokens[0]);

        // Read the subcircuit frame
        if (head == ".subckt") {
            if (opened != 0)
                throw Error("second .subckt in " + where(statement.line, path));
            if (tokens.size() < 3)
                throw Error(".subckt without a name and ports in " + where(statement.line, path));
            opened = statement.line;
            schematic.name = tokens[1];
            schematic.ports.assign(tokens.begin() + 2, tokens.end());
            continue;
        }
        if (head == ".ends") {
            if (opened == 0 || closed)
                throw Error(".ends without .subckt in " + where(statement.line, path));
            closed = true;
            continue;
        }
        if (head == ".end" && closed)
            continue;
        if (head[0] == '.')
            throw Error("unsupported line '" + tokens[0] + "' in " + where(statement.line, path));

        // Read one device
        if (opened == 0 || closed)
            throw Error("line outside the .subckt in " + where(statement.line, path));
        if (head[0] != 'm' && head[0] != 'x')
            throw Error("unknown device '" + tokens[0] + "' in " + where(statement.line, path));
        Device device = read_device(statement, path);
        for (const Device &other : schematic.devices)
            if (lower(other.name) == lower(device.name))
                throw Error("device '" + device.name + "' defined twice, again in " + where(statement.line, path));
        schematic.devices.push_back(device);
    }

    if (opened == 0)
        throw Error(".subckt missing from " + path);
    if (!closed)
        throw Error(".ends missing for the .subckt in " + where(opened, path));
    if (schematic.devices.empty())
        throw Error(".subckt " + schematic.name + " in " + path + " has no devices");
    return schematic;
}

}  // namespace dalyx
