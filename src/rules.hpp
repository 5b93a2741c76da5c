// dalyx rule checker
#pragma once

#include "layout.hpp"

#include <optional>
#include <string>
#include <vector>

namespace dalyx {

// What a pair of shapes breaks; gap is the region between them.
struct Finding {
    std::string rule;    // the kit's rule name, such as M1.b
    Rect gap;
    bool same_net = false;
};

// The rule values the router and the final check use, read from the kit.
class RuleChecker {
public:
    explicit RuleChecker(const Kit &kit);

    // Spacing, separation and overlap between two shapes, in either order.
    std::optional<Finding> pair(const Piece &a, const Piece &b) const;

    // Enclosure of every contact and via by the shapes around it.
    std::vector<std::string> enclosures(const std::vector<Piece> &pieces) const;

    // Least area of every connected piece of one layer.
    std::vector<std::string> areas(const std::vector<Piece> &pieces) const;

    // All of the above over a whole cell.
    std::vector<std::string> check(const std::vector<Piece> &pieces) const;

    // Largest distance at which two shapes can interact.
    Coord reach() const { return reach_; }
    Coord metal1_space() const { return metal1_space_; }

    static std::string name(Layer layer);

private:
    Coord poly_space_, poly_activ_, gate_contact_activ_, contact_poly_, contact_space_;
    Coord activ_space_, metal1_space_, metal1_wide_space_, metal1_wide_width_, metal1_wide_run_;
    Coord via1_space_, metal2_space_, metal1_width_, metal2_width_, poly_width_;
    Coord contact_metal1_side_, contact_metal1_end_, contact_poly_side_, contact_activ_side_;
    Coord via1_metal1_side_, via1_metal1_end_, via1_metal2_side_, via1_metal2_end_;
    double metal1_area_, metal2_area_, poly_area_;   // square nanometres
    Coord reach_;

    std::optional<Finding> space(const Piece &a, const Piece &b, Coord rule, const std::string &name,
                                 bool merges) const;
};

// Gaps between two rectangles along x and y; a negative gap is an overlap.
Coord gap_x(const Rect &a, const Rect &b);
Coord gap_y(const Rect &a, const Rect &b);
bool covers(const Rect &outer, const Rect &inner);
double union_area(const std::vector<Rect> &rects);

// Is a Gat.d finding between poly and Activ only a gate beside the rest of its own diffusion?
bool gate_of_island(const Piece &a, const Piece &b, const std::vector<Piece> &pieces);

}  // namespace dalyx
