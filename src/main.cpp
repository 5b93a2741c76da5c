// dalyx command line
#include "layout.hpp"
#include "solver.hpp"

#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <nlohmann/json.hpp>
#include <set>

using namespace dalyx;

namespace {

const char *usage =
    "usage: dalyx --kit ihp-sg13g2 --cell CELL.spice --options CELL.toml --row ROW.json\n"
    "             --gds OUT.gds --lef OUT.lef [--report OUT.json]\n";

struct Arguments {
    std::string kit, cell, options, row, gds, lef, report;
};

Arguments parse(int argc, char **argv) {
    Arguments args;
    std::map<std::string, std::string *> slots = {
        {"--kit", &args.kit}, {"--cell", &args.cell}, {"--options", &args.options}, {"--row", &args.row},
        {"--gds", &args.gds}, {"--lef", &args.lef}, {"--report", &args.report}};
    for (int i = 1; i < argc; ++i) {
        auto found = slots.find(argv[i]);
        if (found == slots.end() || i + 1 >= argc) throw Error(std::string("bad argument '") + argv[i] + "'\n" + usage);
        *found->second = argv[++i];
    }
    for (auto &[flag, value] : slots)
        if (value->empty() && flag != "--report") throw Error("missing " + flag + "\n" + usage);
    return args;
}

void make_parent(const std::string &path) {
    std::filesystem::path parent = std::filesystem::path(path).parent_path();
    if (!parent.empty()) std::filesystem::create_directories(parent);
}

}  // namespace

int main(int argc, char **argv) {
    auto start = std::chrono::steady_clock::now();
    std::cout << std::unitbuf;
    try {
        Arguments args = parse(argc, argv);

        // Read the kit, the row and the cell
        Kit kit = read_kit(args.kit, find_kit(args.kit));
        RowTemplate row = read_row_template(args.row);
        Schematic cell = read_schematic(args.cell);
        Options options = read_options(args.options);
        RowPlan plan = plan_row(kit, row);
        std::cout << "read: " << cell.name << " with " << cell.devices.size() << " devices, row "
                  << plan.height / 1000.0 << " um, " << plan.tracks.size() << " tracks and " << plan.pin_tracks.size() << " pin tracks, half pitch "
                  << plan.contacted_half / 1000.0 << " um\n";

        // Fold, group, place and route
        std::vector<Finger> fingers = fold(cell, plan, kit);
        std::vector<Group> groups = group(fingers, cell);
        SolverLog log;
        RouteStage route_stage = [&](const Fixed &fixed, const Placement &placement, Routing &routing) {
            return route(fixed, placement, cell, plan, kit, options, log, routing);
        };
        LayoutResult layout = place_and_route(fingers, groups, cell, plan, row, kit, options, log, route_stage);

        // Compact the routed cell, routing again without the elements that held wide gaps
        compact_rounds(layout, fingers, cell, plan, row, kit, options, log);

        // Draw and write
        CellView view = draw(layout.fixed, layout.placement, layout.routing, cell, plan, row, kit);
        make_parent(args.gds);
        make_parent(args.lef);
        write_gds(args.gds, view, kit);
        write_lef(args.lef, view, kit);
        std::cout << "write: " << args.gds << " and " << args.lef << "\n";

        // Report the run
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        if (!args.report.empty()) {
            const Placement &placed = layout.placement;
            nlohmann::json report;
            report["cell"] = cell.name;
            report["sites"] = placed.sites;
            report["width_um"] = placed.width / 1000.0;
            report["height_um"] = plan.height / 1000.0;
            report["area_um2"] = placed.width / 1000.0 * plan.height / 1000.0;
            report["devices"] = cell.devices.size();
            report["fingers"] = fingers.size();
            report["groups"] = groups.size();
            report["slots"] = placed.slots;
            report["retries"] = layout.retries;
            report["terminals"] = layout.fixed.terminals.size();
            report["elements"] = layout.routing.elements;
            report["conflicts"] = layout.routing.conflicts;
            int vias = 0, metal2_trunks = 0;
            std::set<int> nets;
            for (const Element &e : layout.routing.chosen) {
                vias += e.vias;
                metal2_trunks += e.metal2;
                nets.insert(e.net);
            }
            report["nets"] = nets.size();
            report["vias"] = vias;
            report["metal2_trunks"] = metal2_trunks;
            report["seconds"] = seconds;
            report["place_rlimit"] = options.place_rlimit;
            report["route_rlimit"] = options.route_rlimit;
            report["compact_rlimit"] = options.compact_rlimit;
            report["route_pitch_um"] = plan.route_pitch / 1000.0;
            report["route_sites"] = layout.compaction.route_sites;
            report["compaction_rounds"] = layout.compaction.rounds;
            nlohmann::json gaps = nlohmann::json::array();
            for (const WideGap &gap : layout.compaction.wide_gaps)
                gaps.push_back({{"column", gap.column}, {"gap_um", gap.gap / 1000.0}, {"held_by", gap.held_by}});
            report["wide_gaps"] = gaps;
            report["findings"] = view.findings;
            report["left_over"] = layout.compaction.left_over;

            // Record the z3 calls, the pin landings, the columns and the crossings
            nlohmann::json calls = nlohmann::json::array();
            for (const SolverCall &call : log.calls)
                calls.push_back({{"question", call.stage}, {"answer", call.answer},
                                 {"seconds", call.seconds}, {"rlimit", call.rlimit_count}});
            report["z3_calls"] = calls;
            nlohmann::json landings = nlohmann::json::object();
            for (const Element &e : layout.routing.chosen)
                if (e.kind == Element::Landing)
                    for (const Piece &p : e.pieces)
                        if (p.layer == Layer::Via1 && !p.drawn)
                            landings[layout.fixed.nets.names[e.net]].push_back(
                                {{"x_um", (p.rect.x0 + p.rect.x1) / 2000.0}, {"y_um", (p.rect.y0 + p.rect.y1) / 2000.0}});
            report["landings"] = landings;
            nlohmann::json columns = nlohmann::json::array();
            for (size_t k = 1; k < layout.fixed.column_text.size(); k += 2)
                columns.push_back({{"column", k}, {"x_um", placed.x[k] / 1000.0}, {"gates", layout.fixed.column_text[k]}});
            report["gate_columns"] = columns;
            nlohmann::json crossings = nlohmann::json::array();
            for (size_t k = 0; k < placed.taken.size(); ++k)
                crossings.push_back({{"column", k}, {"tracks_taken", placed.taken[k]}, {"tracks_free", placed.free[k]},
                                     {"tracks_contactable", placed.contactable[k]}, {"tracks", placed.bound[k]}});
            report["crossings"] = crossings;

            // Count the signal nets that cross each column boundary beside its Metal1 and Metal2 lanes
            nlohmann::json boundaries = nlohmann::json::array();
            for (size_t k = 0; k + 1 < placed.x.size(); ++k) {
                Coord middle = (placed.x[k] + placed.x[k + 1]) / 2;
                std::set<int> crossing;
                for (const Element &e : layout.routing.chosen)
                    for (const Piece &p : e.pieces)
                        if (p.drawn && (p.layer == Layer::Metal1 || p.layer == Layer::Metal2) && p.rect.x0 < middle &&
                            p.rect.x1 > middle && !layout.fixed.nets.supply[e.net])
                            crossing.insert(e.net);
                int metal1 = k + 1 < placed.free.size() ? std::min(placed.free[k], placed.free[k + 1]) : 0;
                boundaries.push_back({{"left_column", k}, {"nets", crossing.size()}, {"metal1_lanes", metal1},
                                      {"metal2_lanes", plan.metal2_tracks.size()}});
            }
            report["boundaries"] = boundaries;
            make_parent(args.report);
            std::ofstream out(args.report);
            out << report.dump(2) << "\n";
            if (!out) throw Error("cannot write " + args.report);
        }
        std::cout << "dalyx: " << cell.name << " done in " << seconds << " s, " << layout.placement.sites
                  << " sites\n";
        return 0;
    } catch (const Undecided &error) {
        std::cerr << "dalyx: undecided: " << error.what() << "\n";
        return 3;
    } catch (const std::exception &error) {
        std::cerr << "dalyx: error: " << error.what() << "\n";
        return 2;
    }
}
