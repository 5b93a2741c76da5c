// Row plan from the kit's rules
#include "layout.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <iostream>

namespace dalyx {

bool is_supply(const std::string &net) {
    std::string name = lower(net);
    return name == "vdd" || name == "vss";
}

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

static Coord round_up(Coord value, Coord grid) {
    return (value + grid - 1) / grid * grid;
}

RowPlan plan_row(const Kit &kit, const RowTemplate &row) {
    RowPlan plan;
    Coord grid = kit.rule_nm("grid");
    plan.site = kit.site_width;
    plan.height = kit.row_height;

    // Find diffusion limits from the well and implant edges
    plan.n_bottom = row.psd_bottom.y1 + kit.rule_nm("pSD_i");
    plan.n_top = row.nwell.y0 - kit.rule_nm("NW_d");
    plan.p_bottom = row.nwell.y0 + kit.rule_nm("NW_c");
    plan.p_top = row.psd_top.y1 - kit.rule_nm("pSD_j");
    plan.max_finger_n = plan.n_top - plan.n_bottom;
    plan.max_finger_p = plan.p_top - plan.p_bottom;
    if (plan.max_finger_n < kit.rule_nm("Act_a") || plan.max_finger_p < kit.rule_nm("Act_a"))
        throw Error("row template leaves no room for a transistor");

    // Lay Metal1 tracks at the least pitch, clear of both rails and of a lone NMOS contact
    // Starting from the contact rather than the rail leaves six tracks between single-contact strips, where nine from the rail leave five.
    Coord half = kit.rule_nm("M1_a") / 2;
    Coord lowest = kit.vss_rail.y1 + kit.rule_nm("M1_b") + half;
    Coord highest = kit.vdd_rail.y0 - kit.rule_nm("M1_b") - half;
    Coord pitch = kit.rule_nm("M1_a") + kit.rule_nm("M1_b");
    Coord above_contact = plan.n_bottom + kit.rule_nm("Cnt_c") + kit.rule_nm("Cnt_a") + kit.rule_nm("M1_b") + half;
    while (above_contact - pitch >= lowest) above_contact -= pitch;
    lowest = above_contact;
    for (Coord y = lowest; y <= highest; y += pitch) plan.tracks.push_back(y);
    if (plan.tracks.size() < 3) throw Error("fewer than three Metal1 tracks fit in the row");

    // Keep the technology LEF tracks that hold a Via1 landing clear of the rails
    Coord landing = kit.via1_size / 2 + kit.rule_nm("V1_c1");
    for (Coord y = kit.metal1_pitch; y < plan.height; y += kit.metal1_pitch)
        if (y - landing >= kit.vss_rail.y1 + kit.rule_nm("M1_b") && y + landing <= kit.vdd_rail.y0 - kit.rule_nm("M1_b"))
            plan.pin_tracks.push_back(y);
    if (plan.pin_tracks.empty()) throw Error("no technology LEF Metal1 track holds a pin landing");

    // Keep all Metal2 half the rail plus Mn_b from the rails, where the block's power grid puts its own Metal2
    plan.metal2_low = kit.vss_rail.y1 + kit.rule_nm("Mn_b");
    plan.metal2_high = kit.vdd_rail.y0 - kit.rule_nm("Mn_b");
    Coord metal2_half = kit.rule_nm("Mn_a") / 2, metal2_pitch = kit.rule_nm("Mn_a") + kit.rule_nm("Mn_b");
    for (Coord y = plan.metal2_low + metal2_half; y + metal2_half <= plan.metal2_high; y += metal2_pitch)
        plan.metal2_tracks.push_back(y);

    // Size the router's Metal2 piece at a landing for the least Metal2 width and area
    double least_length = kit.rule("Mn_d") * 1e6 / static_cast<double>(kit.rule_nm("Mn_a"));
    plan.landing_metal2_half = round_up(static_cast<Coord>(std::ceil(least_length - 1e-6)), 2 * grid) / 2;

    // Size the block router's Metal2 escape from a landing
    // OpenROAD's pin access takes a Via1 only where a Metal2 wire of three widths runs from it, with its end
    // extension, in some direction without a violation. It tries the wrong direction too, left and right.
    plan.escape_length = 3 * kit.rule_nm("Mn_a") + kit.rule_nm("Mn_a") / 2;

    // Find half the contacted gate pitch
    Coord contact_half = kit.rule_nm("Cnt_a") / 2;
    Coord gate_half = kit.rule_nm("Gat_a") / 2;
    plan.contacted_half = gate_half + kit.rule_nm("Cnt_f") + contact_half;
    Coord activ_reach = contact_half + kit.rule_nm("Cnt_c");

    // Keep each layer from the cell's sides as far as the kit's cells do, and half its space rule
    // Activ must also stay inside the pSD that the row carries past the sides.
    Coord kit_side = to_nm(0.105);
    auto half_rule = [&](const char *rule) { return round_up((kit.rule_nm(rule) + 1) / 2, grid); };
    plan.side[Layer::Activ] = std::max({kit_side, half_rule("Act_b"), kit.rule_nm("pSD_c") + row.psd_top.x0});
    plan.side[Layer::Poly] = std::max(kit_side, half_rule("Gat_b"));
    plan.side[Layer::ContDiff] = plan.side[Layer::ContGate] = half_rule("Cnt_b");
    plan.side[Layer::Metal1] = std::max(kit_side, half_rule("M1_b"));
    plan.side[Layer::Via1] = half_rule("V1_b");
    plan.side[Layer::Metal2] = half_rule("Mn_b");
    Coord pad_half = contact_half + kit.rule_nm("Cnt_d");
    plan.margin = plan.side[Layer::Activ] + std::max({activ_reach, pad_half, kit.via1_size / 2 + kit.rule_nm("V1_c1")});

    // Let a landing pad sit off its column while it keeps M1_b from the next strip
    Coord m1_half = kit.rule_nm("M1_a") / 2;
    Coord landing_along = kit.via1_size / 2 + kit.rule_nm("V1_c1");
    plan.landing_offset = 2 * plan.contacted_half - landing_along - m1_half - kit.rule_nm("M1_b");
    if (plan.landing_offset < 0) plan.landing_offset = 0;
    plan.access_pitch = kit.metal2_pitch;

    // Find the route pitch from the widest reach of any element beside its column
    // A one-column trunk that grows to the least Metal1 area on one side reaches furthest.
    Coord metal1_length = round_up(static_cast<Coord>(std::ceil(kit.rule("M1_d") * 1e6 / kit.rule_nm("M1_a"))), grid);
    Coord metal2_length = round_up(static_cast<Coord>(std::ceil(kit.rule("Mn_d") * 1e6 / kit.rule_nm("Mn_a"))), grid);
    std::vector<std::pair<const char *, Coord>> reaches = {
        {"lone contact strip", contact_half + kit.rule_nm("M1_c1")},
        {"gate contact pad", pad_half},
        {"diffusion past its contact", activ_reach},
        {"Via1 pad", landing_along},
        {"landing pad at the end of its window", plan.landing_offset + landing_along},
        {"one-column trunk grown to the least Metal1 area", metal1_length - m1_half},
        {"Metal2 trunk grown to the least Metal2 area", round_up((metal2_length - 2 * landing_along + 1) / 2, grid) + landing_along},
    };
    Coord widest = 0;
    for (const auto &[what, reach] : reaches) widest = std::max(widest, reach);
    Coord space = std::max({kit.rule_nm("Gat_b"), kit.rule_nm("Cnt_e"), kit.rule_nm("Cnt_b"), kit.rule_nm("Act_b"),
                            kit.rule_nm("M1_e"), kit.rule_nm("V1_b"), kit.rule_nm("Mn_b")});
    // A pitch of whole sites puts every column on the Metal2 grid, so each landing fits its window
    plan.route_pitch = round_up(2 * widest + space, plan.site);
    std::cout << "row: route pitch " << plan.route_pitch / 1000.0 << " um from the widest reach " << widest / 1000.0
              << " um and the largest space " << space / 1000.0 << " um\n";
    for (const auto &[what, reach] : reaches) std::cout << "row:   " << what << " reaches " << reach / 1000.0 << " um\n";
    return plan;
}

}  // namespace dalyx
