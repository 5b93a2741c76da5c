// Row plan from the kit's rules
#include "layout.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>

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

    // Space the columns
    Coord contact_half = kit.rule_nm("Cnt_a") / 2;
    Coord gate_half = kit.rule_nm("Gat_a") / 2;
    plan.contacted_half = gate_half + kit.rule_nm("Cnt_f") + contact_half;
    plan.shared_half = round_up(gate_half + (kit.rule_nm("Gat_b") + 1) / 2, grid);
    Coord activ_reach = contact_half + kit.rule_nm("Cnt_c");
    plan.break_pitch = std::max(2 * plan.contacted_half, 2 * activ_reach + kit.rule_nm("Act_b"));

    // Keep Activ half an Activ space from the sides, and inside the pSD that the row carries past them
    Coord side = std::max(round_up(kit.rule_nm("Act_b") / 2, grid), kit.rule_nm("pSD_c") + row.psd_top.x0);
    Coord pad_half = contact_half + kit.rule_nm("Cnt_d");
    plan.margin = side + std::max({activ_reach, pad_half, kit.via1_size / 2 + kit.rule_nm("V1_c1")});

    // Let a landing pad sit off its column while it keeps M1_b from the next strip
    Coord landing_along = kit.via1_size / 2 + kit.rule_nm("V1_c1");
    plan.landing_offset = 2 * plan.contacted_half - landing_along - half - kit.rule_nm("M1_b");
    if (plan.landing_offset < 0) plan.landing_offset = 0;
    plan.wall_clearance = contact_half + kit.rule_nm("M1_c1") + kit.rule_nm("M1_b") + half;
    plan.access_pitch = kit.metal2_pitch;

    // Keep a gate contact pad corner to corner M1_b from a Via1 pad on the next track
    Coord via_along = kit.via1_size / 2 + kit.rule_nm("V1_c1"), via_across = kit.via1_size / 2 + kit.rule_nm("V1_c");
    Coord contact_end = contact_half + kit.rule_nm("M1_c1");
    Coord rise = pitch - half - via_across, space = kit.rule_nm("M1_b");
    Coord run = rise >= space ? 0 : static_cast<Coord>(std::ceil(std::sqrt(static_cast<double>(space * space - rise * rise))));
    plan.crossing_clearance = round_up(contact_end + via_along + run, grid);
    return plan;
}

}  // namespace dalyx
