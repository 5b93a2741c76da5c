// dalyx kit reader

#include "io.hpp"

#include <nlohmann/json.hpp>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

namespace dalyx {

namespace {

const char *const supported_kit = "ihp-sg13g2";

// Rule keys that the program uses; every one must be in the kit's rule file.
const std::vector<std::string> required_rules = {
    "grid",
    "Act_a", "Act_b",
    "Gat_a", "Gat_b", "Gat_c", "Gat_d", "Gat_e",
    "Cnt_a", "Cnt_b", "Cnt_c", "Cnt_d", "Cnt_e", "Cnt_f",
    "M1_a", "M1_b", "M1_c", "M1_c1", "M1_d", "M1_e", "M1_e_w", "M1_e_cr",
    "V1_a", "V1_b", "V1_c", "V1_c1",
    "Mn_a", "Mn_b", "Mn_c", "Mn_d",
    "NW_c", "NW_e",
    "pSD_c", "pSD_d", "pSD_i", "pSD_j",
};

// Layers that the program draws or reads.
const std::vector<std::string> required_layers = {
    "activ_drw", "gatpoly_drw", "cont_drw", "psd_drw", "nwell_drw",
    "metal1_drw", "metal1_pin", "metal1_text",
    "via1_drw", "metal2_drw", "metal2_pin", "prboundary_drw",
};

void check_kit_name(const std::string &kit_name) {
    if (kit_name != supported_kit)
        throw Error("kit '" + kit_name + "' is not supported: dalyx draws for " +
                    supported_kit + " under $PDK_ROOT");
}

std::string read_text(const std::string &path) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error("cannot open " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::vector<std::string> split_lines(const std::string &text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

double parse_micrometres(const std::string &token, const std::string &path, std::size_t line) {
    const char *begin = token.c_str();
    char *end = nullptr;
    double value = std::strtod(begin, &end);
    if (token.empty() || *end != '\0' || !std::isfinite(value))
        throw Error("bad number '" + token + "' in line " + std::to_string(line) + " of " + path);
    return value;
}

std::map<std::string, double> read_rules(const std::string &path) {
    nlohmann::json document;
    try {
        document = nlohmann::json::parse(read_text(path));
    } catch (const nlohmann::json::exception &error) {
        throw Error("cannot parse " + path + ": " + error.what());
    }
    if (!document.is_object() || !document.contains("drc_rules") || !document["drc_rules"].is_object())
        throw Error("object 'drc_rules' missing from " + path);

    // Keep numeric values only; the kit marks a few unused rules with text such as "No value".
    std::map<std::string, double> rules;
    for (const auto &[key, value] : document["drc_rules"].items())
        if (value.is_number())
            rules[key] = value.get<double>();

    std::vector<std::string> missing;
    for (const std::string &key : required_rules)
        if (rules.count(key) == 0)
            missing.push_back("'" + key + "'");
    if (!missing.empty()) {
        std::string names;
        for (const std::string &name : missing)
            names += (names.empty() ? "" : ", ") + name;
        throw Error(std::string(missing.size() == 1 ? "rule " : "rules ") + names + " missing from " + path);
    }
    return rules;
}

std::map<std::string, LayerId> read_layers(const std::string &path) {
    static const std::regex definition(
        R"(^\s*(\w+)\s*=\s*(get_polygons|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\)\s*$)");
    static const std::regex attempt(R"(=\s*(get_polygons|labels)\()");

    std::map<std::string, LayerId> layers;
    std::vector<std::string> lines = split_lines(read_text(path));
    for (std::size_t index = 0; index < lines.size(); ++index) {
        std::smatch match;
        if (std::regex_match(lines[index], match, definition)) {
            layers[match[1]] = LayerId{std::stoi(match[3]), std::stoi(match[4])};
            continue;
        }

        // A definition that does not fit the form is an error, not a line to skip.
        if (std::regex_search(lines[index], attempt))
            throw Error("cannot parse layer definition in line " + std::to_string(index + 1) + " of " + path);
    }

    for (const std::string &name : required_layers)
        if (layers.count(name) == 0)
            throw Error("layer '" + name + "' missing from " + path);
    return layers;
}

// The layer of one named entry of KLayout layer properties, such as prBoundary.boundary.
LayerId read_layer_property(const std::string &path, const std::string &name) {
    static const std::regex source(R"(<source>\s*(\d+)/(\d+)(@\d+)?\s*</source>)");
    std::string text = read_text(path);
    std::string tag = "<name>" + name + "</name>";
    std::size_t at = text.find(tag);
    if (at == std::string::npos)
        throw Error("layer '" + name + "' missing from " + path);

    // Look for the source inside the same properties entry
    std::size_t begin = text.rfind("<properties>", at);
    std::size_t end = text.find("</properties>", at);
    if (begin == std::string::npos || end == std::string::npos)
        throw Error("cannot parse the entry of layer '" + name + "' in " + path);
    std::string entry = text.substr(begin, end - begin);
    std::smatch match;
    if (!std::regex_search(entry, match, source))
        throw Error("layer '" + name + "' has no source in " + path);
    return LayerId{std::stoi(match[1]), std::stoi(match[2])};
}

// Split a LEF line into tokens, with ';' always a token of its own.
std::vector<std::string> lef_tokens(std::string line) {
    std::size_t comment = line.find('#');
    if (comment != std::string::npos)
        line.erase(comment);
    std::vector<std::string> tokens;
    std::istringstream in(line);
    std::string token;
    while (in >> token) {
        bool semicolon = token.size() > 1 && token.back() == ';';
        if (semicolon)
            token.pop_back();
        tokens.push_back(token);
        if (semicolon)
            tokens.push_back(";");
    }
    return tokens;
}

// One LEF line with its number.
struct LefLine {
    std::size_t number = 0;
    std::vector<std::string> tokens;
};

// Lines strictly inside the block opened by "KEYWORD name" and closed by "END name".
std::vector<LefLine> lef_block(const std::vector<std::string> &lines, const std::string &keyword,
                               const std::string &name, const std::string &path) {
    std::vector<LefLine> block;
    bool inside = false;
    for (std::size_t index = 0; index < lines.size(); ++index) {
        std::vector<std::string> tokens = lef_tokens(lines[index]);
        if (!inside) {
            inside = tokens.size() == 2 && tokens[0] == keyword && tokens[1] == name;
            continue;
        }
        if (tokens.size() == 2 && tokens[0] == "END" && tokens[1] == name)
            return block;
        block.push_back(LefLine{index + 1, tokens});
    }
    if (!inside)
        throw Error(keyword + " " + name + " missing from " + path);
    throw Error(keyword + " " + name + " has no END in " + path);
}

// Value of a one-number statement such as "PITCH 0.42 ;" in a block.
Coord lef_value(const std::vector<LefLine> &block, const std::string &statement,
                const std::string &owner, const std::string &path) {
    for (const LefLine &line : block) {
        const std::vector<std::string> &tokens = line.tokens;
        if (tokens.size() == 3 && tokens[0] == statement && tokens[2] == ";")
            return to_nm(parse_micrometres(tokens[1], path, line.number));
    }
    throw Error(statement + " of " + owner + " missing from " + path);
}

// The one Metal1 rectangle of a power pin in a macro.
Rect lef_rail(const std::vector<std::string> &lines, const std::string &macro,
              const std::string &pin, const std::string &path) {
    std::vector<LefLine> macro_block = lef_block(lines, "MACRO", macro, path);
    std::vector<std::string> macro_lines;
    for (const LefLine &line : macro_block)
        macro_lines.push_back(lines[line.number - 1]);
    std::vector<LefLine> pin_block = lef_block(macro_lines, "PIN", pin, path + " (MACRO " + macro + ")");

    std::vector<Rect> rects;
    std::string layer;
    for (const LefLine &line : pin_block) {
        const std::vector<std::string> &tokens = line.tokens;
        if (tokens.size() == 3 && tokens[0] == "LAYER" && tokens[2] == ";")
            layer = tokens[1];
        if (tokens.empty() || tokens[0] != "RECT" || layer != "Metal1")
            continue;
        std::size_t number = macro_block[line.number - 1].number;
        if (tokens.size() != 6 || tokens[5] != ";")
            throw Error("cannot parse RECT in line " + std::to_string(number) + " of " + path);
        rects.push_back(Rect{to_nm(parse_micrometres(tokens[1], path, number)),
                             to_nm(parse_micrometres(tokens[2], path, number)),
                             to_nm(parse_micrometres(tokens[3], path, number)),
                             to_nm(parse_micrometres(tokens[4], path, number))});
    }
    if (rects.size() != 1)
        throw Error("PIN " + pin + " of MACRO " + macro + " in " + path + " has " +
                    std::to_string(rects.size()) + " Metal1 rectangles, expected one");
    return rects.front();
}

}  // namespace

Coord to_nm(double micrometres) {
    return static_cast<Coord>(std::llround(micrometres * 1000.0));
}

double Kit::rule(const std::string &key) const {
    auto found = rules.find(key);
    if (found == rules.end())
        throw Error("rule '" + key + "' missing from the kit's rules (sg13g2_tech_default.json)");
    return found->second;
}

Coord Kit::rule_nm(const std::string &key) const {
    return to_nm(rule(key));
}

LayerId Kit::layer(const std::string &layer_name) const {
    auto found = layers.find(layer_name);
    if (found == layers.end())
        throw Error("layer '" + layer_name + "' missing from the kit's layers (layers_def.drc)");
    return found->second;
}

KitFiles find_kit(const std::string &kit_name) {
    check_kit_name(kit_name);

    const char *pdk_root = std::getenv("PDK_ROOT");
    if (pdk_root == nullptr || *pdk_root == '\0')
        throw Error(std::string("$PDK_ROOT is not set: dalyx looks for ") + supported_kit + " under it");

    KitFiles files;
    files.root = std::string(pdk_root) + "/" + kit_name;
    if (!std::filesystem::is_directory(files.root))
        throw Error("kit folder " + files.root + " not found");

    files.rules_json = files.root + "/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json";
    files.layers_drc = files.root + "/libs.tech/klayout/tech/drc/rule_decks/layers_def.drc";
    files.tech_lef = files.root + "/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef";
    files.cells_lef = files.root + "/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef";
    files.layer_properties = files.root + "/libs.tech/klayout/tech/sg13g2.lyp";
    for (const std::string &path : {files.rules_json, files.layers_drc, files.tech_lef, files.cells_lef,
                                    files.layer_properties})
        if (!std::filesystem::is_regular_file(path))
            throw Error("kit file " + path + " not found");
    return files;
}

Kit read_kit(const std::string &kit_name, const KitFiles &files) {
    check_kit_name(kit_name);

    Kit kit;
    kit.name = kit_name;
    kit.root = files.root;

    // Read rules and layers
    kit.rules = read_rules(files.rules_json);
    kit.layers = read_layers(files.layers_drc);

    // Read the outline layer; the density deck takes prBoundary.drawing as the chip's area, so cells avoid it
    kit.outline = read_layer_property(files.layer_properties, "prBoundary.boundary");

    // Read routing layers of the technology LEF
    std::vector<std::string> tech = split_lines(read_text(files.tech_lef));
    std::vector<LefLine> metal1 = lef_block(tech, "LAYER", "Metal1", files.tech_lef);
    std::vector<LefLine> metal2 = lef_block(tech, "LAYER", "Metal2", files.tech_lef);
    kit.metal1_pitch = lef_value(metal1, "PITCH", "LAYER Metal1", files.tech_lef);
    kit.metal1_width = lef_value(metal1, "WIDTH", "LAYER Metal1", files.tech_lef);
    kit.metal2_pitch = lef_value(metal2, "PITCH", "LAYER Metal2", files.tech_lef);
    kit.metal2_width = lef_value(metal2, "WIDTH", "LAYER Metal2", files.tech_lef);

    // The technology LEF gives Via1 neither a WIDTH nor a VIA definition, so its size is the rule V1_a.
    lef_block(tech, "LAYER", "Via1", files.tech_lef);
    kit.via1_size = kit.rule_nm("V1_a");

    // Read the site and the rails of the cells LEF
    std::vector<std::string> cells = split_lines(read_text(files.cells_lef));
    std::vector<LefLine> site = lef_block(cells, "SITE", "CoreSite", files.cells_lef);
    bool found_size = false;
    for (const LefLine &line : site) {
        const std::vector<std::string> &tokens = line.tokens;
        if (tokens.size() == 5 && tokens[0] == "SIZE" && tokens[2] == "BY" && tokens[4] == ";") {
            kit.site_width = to_nm(parse_micrometres(tokens[1], files.cells_lef, line.number));
            kit.row_height = to_nm(parse_micrometres(tokens[3], files.cells_lef, line.number));
            found_size = true;
        }
    }
    if (!found_size)
        throw Error("SIZE of SITE CoreSite missing from " + files.cells_lef);

    for (auto [pin, rail] : {std::pair<const char *, Rect *>{"VDD", &kit.vdd_rail}, {"VSS", &kit.vss_rail}}) {
        Rect rect = lef_rail(cells, "sg13g2_fill_1", pin, files.cells_lef);
        if (rect.x0 != 0 || rect.x1 != kit.site_width)
            throw Error(std::string("PIN ") + pin + " of sg13g2_fill_1 in " + files.cells_lef +
                        " does not span the site");
        *rail = Rect{0, rect.y0, kit.site_width, rect.y1};
    }
    return kit;
}

}  // namespace dalyx
