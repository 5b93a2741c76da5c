// z3 decision queries
#pragma once

#include "layout.hpp"

#include <z3++.h>

namespace dalyx {

// Make a single-threaded solver with a fixed seed and a count limit.
z3::solver make_solver(z3::context &context, std::int64_t rlimit, unsigned seed, unsigned relevancy);

// The same for pure Boolean and cardinality questions, on z3's finite-domain solver (QF_FD).
z3::solver make_boolean_solver(z3::context &context, std::int64_t rlimit, unsigned seed);

// Ask one question; unknown throws Undecided with z3's reason.
bool decide(z3::solver &solver, const std::string &question, SolverLog &log);

// Ask under assumptions, whose unsat core the caller may read.
bool solver_decide(z3::solver &solver, const z3::expr_vector &assumptions, const std::string &question,
                   SolverLog &log);

}  // namespace dalyx
