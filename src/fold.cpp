// Fold and group stages
#include "layout.hpp"

#include <algorithm>
#include <iostream>
#include <numeric>

namespace dalyx {

std::vector<Finger> fold(const Schematic &cell, const RowPlan &plan, const Kit &kit) {
    Coord grid = kit.rule_nm("grid");
    Coord narrowest = kit.rule_nm("Cnt_a") + 2 * kit.rule_nm("Cnt_c");
    std::vector<Finger> fingers;

    for (size_t index = 0; index < cell.devices.size(); ++index) {
        const Device &device = cell.devices[index];
        Coord widest = device.type == Channel::N ? plan.max_finger_n : plan.max_finger_p;

        // Choose the fewest equal fingers on the grid
        int count = std::max(device.ng, static_cast<int>((device.w + widest - 1) / widest));
        while (count <= 64 && (device.w % count != 0 || (device.w / count) % grid != 0)) ++count;
        if (count > 64)
            throw Error("device " + device.name + ": width " + std::to_string(device.w) +
                        " nm does not split into equal fingers on the grid");
        Coord width = device.w / count;
        if (width < narrowest)
            throw Error("device " + device.name + ": finger of " + std::to_string(width) +
                        " nm is narrower than a diffusion contact needs (" +
                        std::to_string(narrowest) + " nm)");
        if (width > widest)
            throw Error("device " + device.name + ": finger wider than its row");

        for (int f = 0; f < count; ++f) {
            Finger finger;
            finger.device = static_cast<int>(index);
            finger.type = device.type;
            finger.gate = device.gate;
            // Alternate drain and source so that fingers of one device share diffusion
            finger.left = f % 2 == 0 ? device.drain : device.source;
            finger.right = f % 2 == 0 ? device.source : device.drain;
            finger.w = width;
            finger.l = device.l;
            fingers.push_back(finger);
        }
    }
    std::cout << "fold: " << cell.devices.size() << " devices into " << fingers.size()
              << " fingers\n";
    return fingers;
}

std::vector<Group> group(std::vector<Finger> &fingers, const Schematic &cell) {
    std::vector<int> parent(fingers.size());
    std::iota(parent.begin(), parent.end(), 0);
    auto find = [&](int a) {
        while (parent[a] != a) a = parent[a] = parent[parent[a]];
        return a;
    };

    // Join fingers of one row through signal diffusion
    for (size_t a = 0; a < fingers.size(); ++a)
        for (size_t b = a + 1; b < fingers.size(); ++b) {
            if (fingers[a].type != fingers[b].type) continue;
            bool shared = fingers[a].device == fingers[b].device;
            for (const std::string &net : {fingers[a].left, fingers[a].right})
                if (!is_supply(net) && (net == fingers[b].left || net == fingers[b].right))
                    shared = true;
            if (shared) parent[find(static_cast<int>(a))] = find(static_cast<int>(b));
        }

    // Split components into groups of at most eight
    std::vector<Group> groups;
    std::map<int, std::vector<int>> components;
    for (size_t f = 0; f < fingers.size(); ++f) components[find(static_cast<int>(f))].push_back(static_cast<int>(f));
    std::vector<std::vector<int>> ordered;
    for (auto &entry : components) ordered.push_back(entry.second);
    std::sort(ordered.begin(), ordered.end());
    for (const auto &members : ordered)
        for (size_t start = 0; start < members.size(); start += 8) {
            Group g;
            g.type = fingers[members[0]].type;
            for (size_t i = start; i < std::min(members.size(), start + 8); ++i) {
                g.fingers.push_back(members[i]);
                fingers[members[i]].group = static_cast<int>(groups.size());
            }
            groups.push_back(g);
        }

    int n_groups = 0;
    for (const Group &g : groups) n_groups += g.type == Channel::N;
    std::cout << "group: " << cell.name << " has " << n_groups << " NMOS and "
              << groups.size() - n_groups << " PMOS groups\n";
    return groups;
}

}  // namespace dalyx
