// z3 decision queries
#include "solver.hpp"

#include <chrono>
#include <iomanip>
#include <iostream>

namespace dalyx {

static std::uint64_t rlimit_count(z3::solver &solver) {
    z3::stats statistics = solver.statistics();
    for (unsigned i = 0; i < statistics.size(); ++i)
        if (statistics.key(i) == "rlimit count")
            return statistics.is_uint(i) ? statistics.uint_value(i)
                                         : static_cast<std::uint64_t>(statistics.double_value(i));
    return 0;
}

namespace {

z3::solver configured(z3::solver solver, z3::context &context, std::int64_t rlimit, unsigned seed) {
    if (rlimit <= 0 || rlimit > 4000000000LL)
        throw Error("rlimit must lie between 1 and 4000000000, not " + std::to_string(rlimit));
    z3::params parameters(context);
    parameters.set("rlimit", static_cast<unsigned>(rlimit));
    parameters.set("random_seed", seed);
    parameters.set("core.minimize", true);
    solver.set(parameters);
    return solver;
}

}  // namespace

z3::solver make_solver(z3::context &context, std::int64_t rlimit, unsigned seed, unsigned relevancy) {
    z3::solver solver = configured(z3::solver(context), context, rlimit, seed);

    // Set relevancy propagation where the cell asks for other than z3's default, which only this solver has
    if (relevancy != 2) {
        z3::params parameters(context);
        parameters.set("smt.relevancy", relevancy);
        solver.set(parameters);
    }
    return solver;
}

z3::solver make_boolean_solver(z3::context &context, std::int64_t rlimit, unsigned seed) {
    return configured(z3::solver(context, "QF_FD"), context, rlimit, seed);
}

bool decide(z3::solver &solver, const std::string &question, SolverLog &log) {
    z3::expr_vector none(solver.ctx());
    return solver_decide(solver, none, question, log);
}

bool solver_decide(z3::solver &solver, const z3::expr_vector &assumptions, const std::string &question,
                   SolverLog &log) {
    std::uint64_t before = rlimit_count(solver);
    auto start = std::chrono::steady_clock::now();
    z3::check_result answer = assumptions.empty() ? solver.check() : solver.check(assumptions);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::uint64_t used = rlimit_count(solver) - before;

    // The finite-domain solver gives no reason when it stops at its rlimit
    if (answer == z3::unknown)
        throw Undecided(question + ": z3 answered unknown (" + solver.reason_unknown() + ") after " +
                        std::to_string(used) + " rlimit");
    SolverCall call{question, answer == z3::sat ? "sat" : "unsat", seconds, used};
    log.calls.push_back(call);
    std::cout << "  z3 " << std::left << std::setw(44) << question << " " << call.answer << "  "
              << std::fixed << std::setprecision(2) << seconds << " s  " << used << " rlimit\n";
    return answer == z3::sat;
}

}  // namespace dalyx
