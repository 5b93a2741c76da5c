// dalyx command line
#include "layout.hpp"
#include "solver.hpp"

#include <chrono>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <nlohmann/json.hpp>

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
                  << plan.height / 1000.0 << " um, " << plan.tracks.size() << " tracks, column pitch "
                  << plan.pitch / 1000.0 << " um\n";

        // Fold, group, place and route
        std::vector<Finger> fingers = fold(cell, plan, kit);
        std::vector<Group> groups = group(fingers, cell);
        SolverLog log;
        RouteStage route_stage = [&](const std::vector<Terminal> &terms, const Placement &placement, Routing &routing) {
            return route(terms, placement, cell, plan, kit, options, log, routing);
        };
        LayoutResult layout = place_and_route(fingers, groups, cell, plan, kit, options, log, route_stage);

        // Draw and write
        CellView view = draw(fingers, layout.placement, layout.terms, layout.routing, cell, plan, row, kit);
        make_parent(args.gds);
        make_parent(args.lef);
        write_gds(args.gds, view, kit);
        write_lef(args.lef, view, kit);
        std::cout << "write: " << args.gds << " and " << args.lef << "\n";

        // Report the run
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        if (!args.report.empty()) {
            nlohmann::json report;
            report["cell"] = cell.name;
            report["sites"] = layout.placement.sites;
            report["width_um"] = layout.placement.width / 1000.0;
            report["height_um"] = plan.height / 1000.0;
            report["area_um2"] = layout.placement.width / 1000.0 * plan.height / 1000.0;
            report["devices"] = cell.devices.size();
            report["fingers"] = fingers.size();
            report["groups"] = groups.size();
            report["slots"] = layout.placement.slots;
            report["widenings"] = layout.widenings;
            report["wires"] = layout.routing.wires.size();
            report["vias"] = layout.routing.vias.size();
            report["seconds"] = seconds;
            report["place_rlimit"] = options.place_rlimit;
            report["route_rlimit"] = options.route_rlimit;
            nlohmann::json calls = nlohmann::json::array();
            for (const SolverCall &call : log.calls)
                calls.push_back({{"question", call.stage}, {"answer", call.answer},
                                 {"seconds", call.seconds}, {"rlimit", call.rlimit_count}});
            report["z3_calls"] = calls;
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
