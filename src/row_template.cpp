// dalyx row template reader

#include "io.hpp"

#include <nlohmann/json.hpp>

#include <algorithm>
#include <fstream>
#include <sstream>

namespace dalyx {

namespace {

const nlohmann::json &member(const nlohmann::json &document, const std::string &key, const std::string &path) {
    if (!document.contains(key))
        throw Error("key '" + key + "' missing from " + path);
    return document[key];
}

Rect json_rect(const nlohmann::json &value, const std::string &what, const std::string &path) {
    if (!value.is_array() || value.size() != 4 ||
        !std::all_of(value.begin(), value.end(), [](const nlohmann::json &item) { return item.is_number(); }))
        throw Error("'" + what + "' in " + path + " is not a rectangle [x0, y0, x1, y1]");
    Rect rect{to_nm(value[0].get<double>()), to_nm(value[1].get<double>()),
              to_nm(value[2].get<double>()), to_nm(value[3].get<double>())};
    if (rect.x0 >= rect.x1 || rect.y0 >= rect.y1)
        throw Error("'" + what + "' in " + path + " is empty or reversed");
    return rect;
}

}  // namespace

// The rectangles are those of the one-site filler; draw stretches each x1 by the cell's extra width.
RowTemplate read_row_template(const std::string &path) {
    std::ifstream in(path, std::ios::binary);
    if (!in)
        throw Error("cannot open " + path);
    std::ostringstream text;
    text << in.rdbuf();

    nlohmann::json document;
    try {
        document = nlohmann::json::parse(text.str());
    } catch (const nlohmann::json::exception &error) {
        throw Error("cannot parse " + path + ": " + error.what());
    }
    if (!document.is_object())
        throw Error(path + " is not a JSON object");

    // Check the header values
    if (!member(document, "cell", path).is_string())
        throw Error("'cell' in " + path + " is not a string");
    for (const char *key : {"site_width", "height"})
        if (!member(document, key, path).is_number())
            throw Error(std::string("'") + key + "' in " + path + " is not a number");
    Coord site_width = to_nm(document["site_width"].get<double>());

    // Read the rectangles
    RowTemplate row;
    row.nwell = json_rect(member(document, "nwell", path), "nwell", path);
    row.psd_top = json_rect(member(document, "psd_top", path), "psd_top", path);
    row.psd_bottom = json_rect(member(document, "psd_bottom", path), "psd_bottom", path);
    row.tap_bottom = json_rect(member(document, "tap_bottom", path), "tap_bottom", path);
    row.tap_top = json_rect(member(document, "tap_top", path), "tap_top", path);

    // Read the tap contacts
    const nlohmann::json &contacts = member(document, "tap_contacts", path);
    if (!contacts.is_array() || contacts.empty())
        throw Error("'tap_contacts' in " + path + " is not a list of rectangles");
    std::vector<Rect> rects;
    for (std::size_t index = 0; index < contacts.size(); ++index)
        rects.push_back(json_rect(contacts[index], "tap_contacts[" + std::to_string(index) + "]", path));

    const Rect &first = rects.front();
    if (first.width() != first.height())
        throw Error("first tap contact in " + path + " is not square");
    Coord bottom = first.y0, top = first.y0;
    for (const Rect &rect : rects) {
        bottom = std::min(bottom, rect.y0);
        top = std::max(top, rect.y0);
    }
    if (bottom == top)
        throw Error("'tap_contacts' in " + path + " has contacts in one row only; both rails need them");

    row.tap_contact_size = first.width();
    row.tap_contact_offset = first.x0;
    row.tap_contact_pitch = site_width;
    row.tap_contact_bottom_y = bottom;
    row.tap_contact_top_y = top;
    return row;
}

}  // namespace dalyx
