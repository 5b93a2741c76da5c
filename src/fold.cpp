// Fold and group stages
#include "layout.hpp"

#include <algorithm>
#include <iostream>
#include <numeric>
#include <set>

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
    int count = static_cast<int>(fingers.size());
    std::vector<int> parent(count), size(count, 1);
    std::iota(parent.begin(), parent.end(), 0);
    auto find = [&](int a) {
        while (parent[a] != a) a = parent[a] = parent[parent[a]];
        return a;
    };
    auto join = [&](int a, int b, size_t most) {
        a = find(a);
        b = find(b);
        if (a == b || static_cast<size_t>(size[a] + size[b]) > most) return;
        parent[b] = a;
        size[a] += size[b];
    };
    std::vector<std::set<std::string>> signals(count);
    for (int f = 0; f < count; ++f)
        for (const std::string &net : {fingers[f].left, fingers[f].right})
            if (!is_supply(net)) signals[f].insert(net);
    auto shares = [&](int a, int b) {
        for (const std::string &net : signals[a])
            if (signals[b].count(net)) return true;
        return false;
    };

    // Keep the fingers of one device together
    for (int a = 0; a < count; ++a)
        for (int b = a + 1; b < count; ++b)
            if (fingers[a].device == fingers[b].device) join(a, b, 64);

    // Keep series stacks together
    // A net on exactly two diffusion sides and nothing else needs no contact only if its two fingers abut,
    // so splitting a stack would cost a routed net.
    std::set<std::string> ports(cell.ports.begin(), cell.ports.end()), gates;
    std::map<std::string, int> diffusion_uses;
    for (const Finger &f : fingers) {
        gates.insert(f.gate);
        if (f.left != f.right) {
            ++diffusion_uses[f.left];
            ++diffusion_uses[f.right];
        }
    }
    auto stacked = [&](const std::string &net) {
        return !is_supply(net) && !ports.count(net) && !gates.count(net) && diffusion_uses[net] == 2;
    };
    std::vector<bool> in_stack(count, false);
    for (int a = 0; a < count; ++a)
        for (int b = a + 1; b < count; ++b)
            if (fingers[a].type == fingers[b].type && fingers[a].device != fingers[b].device)
                for (const std::string &net : signals[a])
                    if (stacked(net) && signals[b].count(net)) {
                        join(a, b, 8);
                        in_stack[a] = in_stack[b] = true;
                    }

    // Pair stacks of the two rows on one gate, as in a three-state inverter
    for (int a = 0; a < count; ++a)
        for (int b = a + 1; b < count; ++b)
            if (in_stack[a] && in_stack[b] && fingers[a].type != fingers[b].type && fingers[a].gate == fingers[b].gate)
                join(a, b, 8);

    // Pair NMOS and PMOS fingers on one gate that share a signal net
    for (int a = 0; a < count; ++a)
        for (int b = a + 1; b < count; ++b)
            if (fingers[a].type != fingers[b].type && fingers[a].gate == fingers[b].gate && shares(a, b))
                join(a, b, 8);

    // Pair the fingers still alone with a finger of the other row on their gate, alone or in a stack
    auto alone = [&](int f) { return size[find(f)] == 1; };
    for (int a = 0; a < count; ++a)
        for (int b = a + 1; b < count; ++b)
            if (fingers[a].type != fingers[b].type && fingers[a].gate == fingers[b].gate &&
                ((alone(a) && alone(b)) || (alone(a) && in_stack[b]) || (in_stack[a] && alone(b))))
                join(a, b, 8);

    // Join cross-coupled fingers of one row, as in a latch
    for (int a = 0; a < count; ++a)
        for (int b = a + 1; b < count; ++b)
            if (fingers[a].type == fingers[b].type && signals[b].count(fingers[a].gate) &&
                signals[a].count(fingers[b].gate))
                join(a, b, 8);

    // Join units that share a signal net in both rows, until none joins
    for (bool joined = true; joined;) {
        joined = false;
        for (int a = 0; a < count; ++a)
            for (int b = a + 1; b < count; ++b) {
                if (find(a) == find(b) || fingers[a].type != fingers[b].type || !shares(a, b)) continue;
                bool other_row = false;
                for (int c = 0; c < count; ++c)
                    for (int d = 0; d < count; ++d)
                        if (find(c) == find(a) && find(d) == find(b) && fingers[c].type != fingers[a].type &&
                            fingers[d].type == fingers[c].type && shares(c, d))
                            other_row = true;
                if (!other_row) continue;
                join(a, b, 8);
                joined = joined || find(a) == find(b);
            }
    }

    // Number the groups in the order of their first finger
    std::vector<Group> groups;
    std::map<int, int> index;
    for (int f = 0; f < count; ++f) {
        int root = find(f);
        auto found = index.find(root);
        if (found == index.end()) {
            found = index.emplace(root, static_cast<int>(groups.size())).first;
            groups.emplace_back();
        }
        groups[found->second].fingers.push_back(f);
        fingers[f].group = found->second;
    }
    for (const Group &g : groups)
        if (g.fingers.size() > 8)
            throw Error("device " + cell.devices[fingers[g.fingers[0]].device].name + " has more than eight fingers");

    std::cout << "group: " << cell.name << " has " << groups.size() << " groups of";
    for (const Group &g : groups) std::cout << " " << g.fingers.size();
    std::cout << " fingers\n";
    return groups;
}

}  // namespace dalyx
