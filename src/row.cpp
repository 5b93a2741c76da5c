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

    // Diffusion limits from the well and implant edges
    plan.n_bottom = row.psd_bottom.y1 + kit.rule_nm("pSD_i");
    plan.n_top = row.nwell.y0 - kit.rule_nm("NW_d");
    plan.p_bottom = row.nwell.y0 + kit.rule_nm("NW_c");
    plan.p_top = row.psd_top.y1 - kit.rule_nm("pSD_j");
    plan.max_finger_n = plan.n_top - plan.n_bottom;
    plan.max_finger_p = plan.p_top - plan.p_bottom;
    if (plan.max_finger_n < kit.rule_nm("Act_a") || plan.max_finger_p < kit.rule_nm("Act_a"))
        throw Error("row template leaves no room for a transistor");

    // Metal1 tracks clear of the rails
    Coord landing = kit.via1_size / 2 + kit.rule_nm("V1_c1");
    Coord lowest = kit.vss_rail.y1 + kit.rule_nm("M1_b") + landing;
    Coord highest = kit.vdd_rail.y0 - kit.rule_nm("M1_b") - landing;
    for (Coord y = 0; y <= plan.height; y += kit.metal1_pitch)
        if (y >= lowest && y <= highest) plan.tracks.push_back(y);
    if (plan.tracks.size() < 3) throw Error("fewer than three Metal1 tracks fit in the row");

    // Gate contacts sit on the track inside the channel
    Coord contact_half = kit.rule_nm("Cnt_a") / 2;
    Coord pad_low = plan.n_top + kit.rule_nm("Cnt_e") + contact_half;
    Coord pad_high = plan.p_bottom - kit.rule_nm("Cnt_e") - contact_half;
    plan.pad_track = -1;
    for (size_t t = 0; t < plan.tracks.size(); ++t)
        if (plan.tracks[t] >= pad_low && plan.tracks[t] <= pad_high) plan.pad_track = static_cast<int>(t);
    if (plan.pad_track < 0) throw Error("no Metal1 track lies in the channel between the rows");
    plan.pad_y = plan.tracks[plan.pad_track];

    // Column pitch that keeps every layer legal on every column
    Coord m1_landing = kit.via1_size + 2 * kit.rule_nm("V1_c");
    Coord m2_width = std::max(kit.metal2_width, kit.via1_size + 2 * kit.rule_nm("V1_c"));
    std::vector<Coord> needs = {
        kit.metal1_pitch,
        kit.rule_nm("Gat_a") / 2 + kit.rule_nm("Cnt_f") + contact_half,
        m1_landing + kit.rule_nm("M1_b"),
        m2_width + kit.rule_nm("Mn_b"),
        kit.via1_size + kit.rule_nm("V1_b"),
    };
    plan.pitch = round_up(*std::max_element(needs.begin(), needs.end()), grid);

    // Side clearance of the kit's cells is half an Activ space
    Coord side = round_up(kit.rule_nm("Act_b") / 2, grid);
    Coord reach = std::max({contact_half + kit.rule_nm("Cnt_c"), contact_half + kit.rule_nm("Cnt_d"),
                            kit.via1_size / 2 + kit.rule_nm("V1_c1")});
    plan.margin = round_up(side + reach, grid);

    plan.access_pitch = kit.metal2_pitch;
    plan.access_offset = plan.site / 2;
    return plan;
}

}  // namespace dalyx
