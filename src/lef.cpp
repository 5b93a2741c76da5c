// dalyx LEF writer

#include "io.hpp"

#include <algorithm>
#include <fstream>
#include <set>
#include <sstream>

namespace dalyx {

namespace {

// Micrometres with up to three decimals and no trailing zeros.
std::string micrometres(Coord nanometres) {
    std::string sign = nanometres < 0 ? "-" : "";
    Coord magnitude = nanometres < 0 ? -nanometres : nanometres;
    std::string text = sign + std::to_string(magnitude / 1000);
    Coord fraction = magnitude % 1000;
    if (fraction != 0) {
        std::string digits = std::to_string(fraction);
        digits.insert(0, 3 - digits.size(), '0');
        while (digits.back() == '0')
            digits.pop_back();
        text += "." + digits;
    }
    return text;
}

bool rect_less(const Rect &a, const Rect &b) {
    if (a.x0 != b.x0)
        return a.x0 < b.x0;
    if (a.y0 != b.y0)
        return a.y0 < b.y0;
    if (a.x1 != b.x1)
        return a.x1 < b.x1;
    return a.y1 < b.y1;
}

// Rectangles of one layer, sorted and without repeats; select picks them by net.
template <typename Select>
std::vector<Rect> rects_of(const CellView &cell, const std::string &layer, Select select) {
    std::vector<Rect> rects;
    for (const Shape &shape : cell.shapes)
        if (shape.layer == layer && select(shape.net))
            rects.push_back(shape.rect);
    std::sort(rects.begin(), rects.end(), rect_less);
    rects.erase(std::unique(rects.begin(), rects.end()), rects.end());
    return rects;
}

void write_rects(std::ostream &out, const std::vector<Rect> &rects, const std::string &indent) {
    for (const Rect &rect : rects)
        out << indent << "RECT " << micrometres(rect.x0) << " " << micrometres(rect.y0) << " "
            << micrometres(rect.x1) << " " << micrometres(rect.y1) << " ;\n";
}

void write_pin(std::ostream &out, const CellView &cell, const std::string &net, const std::string &direction,
               const std::string &use, bool abutment) {
    std::vector<Rect> rects = rects_of(cell, "metal1_drw", [&](const std::string &name) { return name == net; });
    if (rects.empty())
        throw Error("pin '" + net + "' of " + cell.name + " has no Metal1 shape");

    out << "  PIN " << net << "\n";
    out << "    DIRECTION " << direction << " ;\n";
    out << "    USE " << use << " ;\n";
    if (abutment)
        out << "    SHAPE ABUTMENT ;\n";
    out << "    PORT\n";
    out << "      LAYER Metal1 ;\n";
    write_rects(out, rects, "        ");
    out << "    END\n";
    out << "  END " << net << "\n";
}

}  // namespace

void write_lef(const std::string &path, const CellView &cell, const Kit &kit) {
    if (kit.site_width <= 0 || cell.width <= 0 || cell.width % kit.site_width != 0 || cell.height != kit.row_height)
        throw Error("size of " + cell.name + " is not a whole number of CoreSite sites");
    const std::set<std::string> signals(cell.signal_ports.begin(), cell.signal_ports.end());
    if (signals.size() != cell.signal_ports.size())
        throw Error("signal port listed twice in " + cell.name);
    for (const std::string &port : cell.output_ports)
        if (signals.count(port) == 0)
            throw Error("output '" + port + "' of " + cell.name + " is not a signal port");
    if (signals.count("VDD") != 0 || signals.count("VSS") != 0)
        throw Error("rail listed as a signal port in " + cell.name);

    std::ostringstream out;

    // Write the header and the macro frame
    out << "VERSION 5.8 ;\n";
    out << "BUSBITCHARS \"[]\" ;\n";
    out << "DIVIDERCHAR \"/\" ;\n\n";
    out << "MACRO " << cell.name << "\n";
    out << "  CLASS CORE ;\n";
    out << "  ORIGIN 0 0 ;\n";
    out << "  FOREIGN " << cell.name << " 0 0 ;\n";
    out << "  SIZE " << micrometres(cell.width) << " BY " << micrometres(cell.height) << " ;\n";
    out << "  SYMMETRY X Y ;\n";
    out << "  SITE CoreSite ;\n";

    // Write signal pins and rails
    for (const std::string &port : cell.signal_ports) {
        bool output = std::find(cell.output_ports.begin(), cell.output_ports.end(), port) != cell.output_ports.end();
        write_pin(out, cell, port, output ? "OUTPUT" : "INPUT", "SIGNAL", false);
    }
    write_pin(out, cell, "VDD", "INOUT", "POWER", true);
    write_pin(out, cell, "VSS", "INOUT", "GROUND", true);

    // Write obstructions: other Metal1 and all of Metal2
    std::vector<Rect> metal1 = rects_of(cell, "metal1_drw", [&](const std::string &name) {
        return signals.count(name) == 0 && name != "VDD" && name != "VSS";
    });
    std::vector<Rect> metal2 = rects_of(cell, "metal2_drw", [](const std::string &) { return true; });
    if (!metal1.empty() || !metal2.empty()) {
        out << "  OBS\n";
        if (!metal1.empty()) {
            out << "    LAYER Metal1 ;\n";
            write_rects(out, metal1, "      ");
        }
        if (!metal2.empty()) {
            out << "    LAYER Metal2 ;\n";
            write_rects(out, metal2, "      ");
        }
        out << "  END\n";
    }
    out << "END " << cell.name << "\n\n";
    out << "END LIBRARY\n";

    std::ofstream file(path, std::ios::binary | std::ios::trunc);
    if (!file)
        throw Error("cannot write " + path);
    file << out.str();
    if (!file)
        throw Error("cannot write " + path);
}

}  // namespace dalyx
