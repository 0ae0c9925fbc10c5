// ------------------------------------------------------------------
// transient.cpp  Charge-based transient and DC solution
// ------------------------------------------------------------------
#include "solver/transient.hpp"

#include <Eigen/Dense>
#include <Eigen/Sparse>
#include <Eigen/SparseLU>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <limits>
#include <set>

#include "common/error.hpp"

namespace oa {

namespace {

const std::string kGround = "0";

// Truncation floor for a node without capacitance, where the charge is
// identically zero and only Newton noise is left in its derivative
constexpr double kChargeFloor = 1e-21;   // C

std::string format(double value) {
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

bool finite(const Eigen::VectorXd& vector) { return vector.allFinite(); }

double largest(const Eigen::VectorXd& vector) {
    return vector.size() == 0 ? 0.0 : vector.cwiseAbs().maxCoeff();
}

void check_pwl(const Pwl& pwl, const std::string& net, const std::string& label) {
    if (pwl.time.empty() || pwl.time.size() != pwl.value.size()) {
        throw Error(label + ": source " + net + " needs equal, non-empty time and value lists");
    }
    for (size_t k = 0; k < pwl.time.size(); ++k) {
        if (!std::isfinite(pwl.time[k]) || !std::isfinite(pwl.value[k])) {
            throw Error(label + ": source " + net + " has a value that is not finite");
        }
        if (k > 0 && pwl.time[k] < pwl.time[k - 1]) {
            throw Error(label + ": source " + net + " has decreasing times");
        }
    }
}

}  // namespace

// ------------------------------------------------------------------
// Waveforms
// ------------------------------------------------------------------
const std::vector<double>& Waveforms::net(const std::string& name) const {
    auto found = voltage.find(name);
    if (found == voltage.end()) throw Error("no net " + name + " in the waveforms");
    return found->second;
}

const std::vector<double>& Waveforms::source_charge(const std::string& name) const {
    auto found = delivered.find(name);
    if (found == delivered.end()) throw Error("no source " + name + " in the waveforms");
    return found->second;
}

// ------------------------------------------------------------------
// Engine
// ------------------------------------------------------------------
struct Transient::Engine {
    struct Device {
        const DeviceModel* model = nullptr;
        std::string name;
        std::array<int, 3> node{};                   // gate, drain, source
        int bulk = 0;
        double gate_offset = 0.0;                    // device gate minus gate net (V)
        std::array<std::array<int, 3>, 3> slot{};    // -1 where a row or column is a source
        bool evaluated = false;                      // last full evaluation and its bias
        std::array<double, 4> bias{};
        TerminalEval eval;
    };
    struct Branch {
        int a = 0;
        int b = 0;
        double value = 0.0;                          // F for capacitors, S for resistors
        std::array<std::array<int, 2>, 2> slot{};
    };
    struct Point {
        Eigen::VectorXd charge;                      // every net, sources included
        Eigen::VectorXd current;                     // out of each net into the elements
        std::vector<double> dcharge;                 // per matrix slot
        std::vector<double> dcurrent;
    };

    std::string label;
    SolverSettings settings;

    // Topology
    std::vector<std::string> names;                  // unknowns first, then sources
    int unknowns = 0;
    std::vector<Pwl> sources;
    int ground = 0;
    std::vector<Device> devices;
    std::vector<Branch> capacitors;
    std::vector<Branch> resistors;
    std::vector<double> breakpoints;

    // Matrix pattern and storage
    std::vector<std::pair<int, int>> pattern;        // slot -> row, column
    std::vector<int> diagonal;                       // unknown -> slot
    std::vector<std::vector<int>> row_slots;
    std::vector<int> position;                       // slot -> dense or sparse storage index
    bool sparse = false;
    Eigen::MatrixXd dense;
    Eigen::SparseMatrix<double> matrix;
    Eigen::PartialPivLU<Eigen::MatrixXd> dense_lu;
    Eigen::SparseLU<Eigen::SparseMatrix<double>> sparse_lu;
    bool pattern_analysed = false;

    // Solution state
    std::vector<bool> held;
    Eigen::VectorXd held_value;
    double source_scale = 1.0;
    double shunt = 0.0;
    bool bypass_allowed = false;
    std::vector<double> scratch;

    double time = 0.0;
    Eigen::VectorXd x;
    Point present;
    Eigen::VectorXd last_x;
    double last_step = 0.0;
    Eigen::VectorXd start_capacitance;               // diagonal at the start state
    Eigen::VectorXd slope;                           // d charge / dt of unknowns at `time`
    Eigen::VectorXd slope_before;
    double time_before = 0.0;
    double step = 0.0;

    Waveforms waves;
    std::vector<std::vector<double>*> traces;
    std::vector<std::vector<double>*> charge_traces;
    SolverStatistics statistics;

    Engine(const Circuit& circuit, const SolverSettings& chosen, const std::string& run_label,
           const std::map<std::string, double>& initial);

    int index_of(const std::map<std::string, int>& index, const std::string& net) const;
    int add_slot(std::map<std::pair<int, int>, int>& slots, int row, int column);
    void build_matrix();

    TerminalEval device_eval(Device& device, const std::array<double, 4>& bias);
    void evaluate(const Eigen::VectorXd& voltages, double t, Point& point);
    bool newton(Eigen::VectorXd& guess, double t, double half_step, const Point* history,
                Point& point, int& iterations);
    void solve_dc();
    double truncation_ratio(double h, double new_time, const Eigen::VectorXd& new_slope,
                            const Point& point) const;
    void record(double h, const Point& before);
    void run_until(double stop);
};

Transient::Engine::Engine(const Circuit& circuit, const SolverSettings& chosen,
                          const std::string& run_label,
                          const std::map<std::string, double>& initial)
    : label(run_label), settings(chosen) {
    // Known nets
    std::map<std::string, Pwl> known = circuit.sources;
    if (known.count(kGround) == 0) known[kGround] = Pwl::constant(0.0);
    for (const auto& [net, pwl] : known) check_pwl(pwl, net, label);

    // Unknown nets
    std::set<std::string> nets;
    for (const auto& mos : circuit.devices) {
        for (const auto* net : {&mos.gate, &mos.drain, &mos.source, &mos.bulk}) nets.insert(*net);
    }
    for (const auto& capacitor : circuit.capacitors) nets.insert({capacitor.a, capacitor.b});
    for (const auto& resistor : circuit.resistors) nets.insert({resistor.a, resistor.b});

    std::map<std::string, int> index;
    for (const auto& net : nets) {
        if (net.empty()) throw Error(label + ": an element has an unnamed net");
        if (known.count(net) != 0) continue;
        index[net] = static_cast<int>(names.size());
        names.push_back(net);
    }
    unknowns = static_cast<int>(names.size());
    for (const auto& [net, pwl] : known) {
        index[net] = static_cast<int>(names.size());
        names.push_back(net);
        sources.push_back(pwl);
        breakpoints.insert(breakpoints.end(), pwl.time.begin(), pwl.time.end());
    }
    ground = index.at(kGround);
    std::sort(breakpoints.begin(), breakpoints.end());
    breakpoints.erase(std::unique(breakpoints.begin(), breakpoints.end()), breakpoints.end());

    // Elements and matrix slots
    std::map<std::pair<int, int>, int> slots;
    for (int i = 0; i < unknowns; ++i) diagonal.push_back(add_slot(slots, i, i));

    for (const auto& mos : circuit.devices) {
        if (mos.model == nullptr) throw Error(label + ": transistor " + mos.name + " has no model");
        Device device;
        device.model = mos.model;
        device.name = mos.name;
        device.node = {index_of(index, mos.gate), index_of(index, mos.drain),
                       index_of(index, mos.source)};
        device.bulk = index_of(index, mos.bulk);
        if (device.bulk < unknowns) {
            throw Error(label + ": bulk of " + mos.name + " on " + mos.bulk + " is not a fixed rail");
        }
        device.gate_offset = mos.pmos ? mos.gate_shift : -mos.gate_shift;
        for (int k = 0; k < 3; ++k) {
            for (int l = 0; l < 3; ++l) device.slot[k][l] = add_slot(slots, device.node[k], device.node[l]);
        }
        devices.push_back(device);
    }

    auto branch = [&](const std::string& a, const std::string& b, double value) {
        Branch element;
        element.a = index_of(index, a);
        element.b = index_of(index, b);
        element.value = value;
        const std::array<int, 2> ends = {element.a, element.b};
        for (int k = 0; k < 2; ++k) {
            for (int l = 0; l < 2; ++l) element.slot[k][l] = add_slot(slots, ends[k], ends[l]);
        }
        return element;
    };
    for (const auto& capacitor : circuit.capacitors) {
        if (!std::isfinite(capacitor.farads) || capacitor.farads < 0.0) {
            throw Error(label + ": capacitor " + capacitor.a + "-" + capacitor.b + " has " +
                        format(capacitor.farads) + " F");
        }
        capacitors.push_back(branch(capacitor.a, capacitor.b, capacitor.farads));
    }
    for (const auto& resistor : circuit.resistors) {
        if (!std::isfinite(resistor.ohms) || resistor.ohms <= 0.0) {
            throw Error(label + ": resistor " + resistor.a + "-" + resistor.b + " has " +
                        format(resistor.ohms) + " ohm");
        }
        resistors.push_back(branch(resistor.a, resistor.b, 1.0 / resistor.ohms));
    }

    pattern.resize(slots.size());
    for (const auto& [cell, slot] : slots) pattern[slot] = cell;
    row_slots.assign(unknowns, {});
    for (size_t slot = 0; slot < pattern.size(); ++slot) row_slots[pattern[slot].first].push_back(slot);
    build_matrix();

    // Held start levels
    held.assign(unknowns, false);
    held_value = Eigen::VectorXd::Zero(unknowns);
    for (const auto& [net, level] : initial) {
        auto found = index.find(net);
        if (found == index.end() || found->second >= unknowns) {
            throw Error(label + ": initial level on " + net + ", which is not an unknown net");
        }
        held[found->second] = true;
        held_value[found->second] = level;
    }

    statistics.unknowns = unknowns;
    statistics.sparse = sparse;
    scratch.assign(names.size(), 0.0);

    // Waveform storage
    for (const auto& name : names) traces.push_back(&waves.voltage[name]);
    for (size_t k = 0; k < sources.size(); ++k) {
        charge_traces.push_back(&waves.delivered[names[unknowns + k]]);
    }

    // Start state, solved without device reuse so that it meets KCL exactly
    solve_dc();
    bypass_allowed = true;
    start_capacitance = Eigen::VectorXd::Zero(unknowns);
    for (int i = 0; i < unknowns; ++i) start_capacitance[i] = present.dcharge[diagonal[i]];
    slope = -present.current.head(unknowns);
    slope_before = slope;
    last_x = x;
    record(0.0, present);
}

int Transient::Engine::index_of(const std::map<std::string, int>& index,
                                const std::string& net) const {
    auto found = index.find(net);
    if (found == index.end()) throw Error(label + ": net " + net + " is not in the circuit");
    return found->second;
}

int Transient::Engine::add_slot(std::map<std::pair<int, int>, int>& slots, int row, int column) {
    if (row >= unknowns || column >= unknowns) return -1;
    return slots.emplace(std::make_pair(row, column), static_cast<int>(slots.size())).first->second;
}

void Transient::Engine::build_matrix() {
    sparse = settings.matrix == MatrixKind::Sparse ||
             (settings.matrix == MatrixKind::Automatic && unknowns > settings.dense_limit);
    position.assign(pattern.size(), 0);
    if (!sparse) {
        dense = Eigen::MatrixXd::Zero(unknowns, unknowns);
        for (size_t slot = 0; slot < pattern.size(); ++slot) {
            position[slot] = pattern[slot].first + pattern[slot].second * unknowns;
        }
        return;
    }

    std::vector<Eigen::Triplet<double>> entries;
    for (const auto& [row, column] : pattern) entries.emplace_back(row, column, 1.0);
    matrix.resize(unknowns, unknowns);
    matrix.setFromTriplets(entries.begin(), entries.end());
    matrix.makeCompressed();
    for (size_t slot = 0; slot < pattern.size(); ++slot) {
        const auto [row, column] = pattern[slot];
        const int begin = matrix.outerIndexPtr()[column];
        const int end = matrix.outerIndexPtr()[column + 1];
        const int* rows = matrix.innerIndexPtr();
        position[slot] = static_cast<int>(std::lower_bound(rows + begin, rows + end, row) - rows);
    }
}

// ------------------------------------------------------------------
// Element evaluation
// ------------------------------------------------------------------
// A device whose terminals moved less than the bypass voltage since its last
// evaluation is extended linearly from that evaluation. The error is second
// order in the move, and the idle stages of a long chain skip their lookups.
TerminalEval Transient::Engine::device_eval(Device& device, const std::array<double, 4>& bias) {
    bool near = bypass_allowed && device.evaluated && bias[3] == device.bias[3];
    std::array<double, 3> move{};
    for (int k = 0; k < 3 && near; ++k) {
        move[k] = bias[k] - device.bias[k];
        near = std::abs(move[k]) <= settings.bypass_volts;
    }

    if (!near) {
        device.eval = device.model->evaluate(bias[0], bias[1], bias[2], bias[3]);
        device.bias = bias;
        device.evaluated = true;
        ++statistics.device_evaluations;
        return device.eval;
    }

    TerminalEval eval = device.eval;
    for (int k = 0; k < 3; ++k) {
        for (int l = 0; l < 3; ++l) {
            eval.current[k] += device.eval.dcurrent[k][l] * move[l];
            eval.charge[k] += device.eval.dcharge[k][l] * move[l];
        }
    }
    ++statistics.device_bypasses;
    return eval;
}

void Transient::Engine::evaluate(const Eigen::VectorXd& voltages, double t, Point& point) {
    const int total = static_cast<int>(names.size());
    std::vector<double>& v = scratch;
    for (int i = 0; i < unknowns; ++i) v[i] = voltages[i];
    for (size_t k = 0; k < sources.size(); ++k) v[unknowns + k] = source_scale * sources[k].at(t);

    point.charge.setZero(total);
    point.current.setZero(total);
    point.dcharge.assign(pattern.size(), 0.0);
    point.dcurrent.assign(pattern.size(), 0.0);

    // Transistors
    for (auto& device : devices) {
        const auto& node = device.node;
        const std::array<double, 4> bias = {v[node[kGate]] + device.gate_offset, v[node[kDrain]],
                                            v[node[kSource]], v[device.bulk]};
        const TerminalEval eval = device_eval(device, bias);
        double charge_sum = 0.0;
        double current_sum = 0.0;
        for (int k = 0; k < 3; ++k) {
            point.charge[node[k]] += eval.charge[k];
            point.current[node[k]] += eval.current[k];
            charge_sum += eval.charge[k];
            current_sum += eval.current[k];
            for (int l = 0; l < 3; ++l) {
                const int slot = device.slot[k][l];
                if (slot < 0) continue;
                point.dcharge[slot] += eval.dcharge[k][l];
                point.dcurrent[slot] += eval.dcurrent[k][l];
            }
        }

        // The bulk rail takes whatever the three terminals do not
        point.charge[device.bulk] -= charge_sum;
        point.current[device.bulk] -= current_sum;
    }

    // Capacitors and resistors
    auto stamp = [](const Branch& branch, double across, Eigen::VectorXd& flow,
                    std::vector<double>& derivative) {
        const double amount = branch.value * across;
        flow[branch.a] += amount;
        flow[branch.b] -= amount;
        const std::array<std::array<double, 2>, 2> sign = {{{1.0, -1.0}, {-1.0, 1.0}}};
        for (int k = 0; k < 2; ++k) {
            for (int l = 0; l < 2; ++l) {
                if (branch.slot[k][l] >= 0) derivative[branch.slot[k][l]] += sign[k][l] * branch.value;
            }
        }
    };
    for (const auto& capacitor : capacitors) {
        stamp(capacitor, v[capacitor.a] - v[capacitor.b], point.charge, point.dcharge);
    }
    for (const auto& resistor : resistors) {
        stamp(resistor, v[resistor.a] - v[resistor.b], point.current, point.dcurrent);
    }

    // gmin and the DC shunt
    const double leak = settings.gmin + shunt;
    for (int i = 0; i < unknowns; ++i) {
        point.current[i] += leak * v[i];
        point.current[ground] -= leak * v[i];
        point.dcurrent[diagonal[i]] += leak;
    }
}

// ------------------------------------------------------------------
// Newton iteration
// ------------------------------------------------------------------
// A negative half step selects the DC equations.
bool Transient::Engine::newton(Eigen::VectorXd& guess, double t, double half_step,
                               const Point* history, Point& point, int& iterations) {
    const bool dc = half_step < 0.0;
    double last_update = std::numeric_limits<double>::infinity();
    Eigen::VectorXd residual(unknowns);
    std::vector<double> values(pattern.size());

    for (int update = 0;; ++update) {
        evaluate(guess, t, point);
        if (unknowns == 0) return true;

        // Residual
        if (dc) {
            residual = point.current.head(unknowns);
        } else {
            residual = point.charge.head(unknowns) - history->charge.head(unknowns) +
                       half_step * (point.current.head(unknowns) + history->current.head(unknowns));
        }
        for (int i = 0; i < unknowns; ++i) {
            if (dc && held[i]) residual[i] = 0.0;
        }
        if (!finite(residual) || !finite(point.current) || !finite(point.charge)) return false;
        if (update > 0 && last_update <= settings.newton_volts) return true;
        if (update >= settings.newton_iterations) return false;

        // Jacobian
        for (size_t slot = 0; slot < pattern.size(); ++slot) {
            values[slot] = dc ? point.dcurrent[slot] : point.dcharge[slot] + half_step * point.dcurrent[slot];
        }
        if (dc) {
            for (int i = 0; i < unknowns; ++i) {
                if (!held[i]) continue;
                for (int slot : row_slots[i]) values[slot] = 0.0;
                values[diagonal[i]] = 1.0;
            }
        }

        // Linear solve
        Eigen::VectorXd update_vector;
        if (sparse) {
            double* storage = matrix.valuePtr();
            for (size_t slot = 0; slot < pattern.size(); ++slot) storage[position[slot]] = values[slot];
            if (!pattern_analysed) {
                sparse_lu.analyzePattern(matrix);
                pattern_analysed = true;
            }
            sparse_lu.factorize(matrix);
            if (sparse_lu.info() != Eigen::Success) return false;
            update_vector = sparse_lu.solve(-residual);
        } else {
            dense.setZero();
            double* storage = dense.data();
            for (size_t slot = 0; slot < pattern.size(); ++slot) storage[position[slot]] = values[slot];
            dense_lu.compute(dense);
            update_vector = dense_lu.solve(-residual);
        }
        if (!finite(update_vector)) return false;
        ++iterations;

        // Each node's move is clipped on its own. Scaling the whole update
        // instead stalls chains, whose high-gain directions dwarf the rest.
        last_update = largest(update_vector);
        const double limit = settings.newton_limit_volts;
        guess += update_vector.cwiseMax(-limit).cwiseMin(limit);
    }
}

// ------------------------------------------------------------------
// DC start state
// ------------------------------------------------------------------
void Transient::Engine::solve_dc() {
    auto start = [&](double scale) {
        Eigen::VectorXd guess = Eigen::VectorXd::Zero(unknowns);
        for (int i = 0; i < unknowns; ++i) {
            if (held[i]) guess[i] = scale * held_value[i];
        }
        return guess;
    };
    auto attempt = [&](Eigen::VectorXd& guess) {
        return newton(guess, 0.0, -1.0, nullptr, present, statistics.dc_iterations);
    };

    // Plain Newton
    Eigen::VectorXd guess = start(1.0);
    if (attempt(guess)) {
        x = guess;
        return;
    }

    // Shunt stepping, one decade per stage
    guess = start(1.0);
    bool solved = true;
    for (int stage = 0; stage < settings.gmin_stages && solved; ++stage) {
        shunt = 1e-3 * std::pow(10.0, -stage);
        solved = attempt(guess);
    }
    shunt = 0.0;
    if (solved && attempt(guess)) {
        x = guess;
        return;
    }

    // Source stepping from all rails at zero
    guess = start(0.0);
    solved = true;
    for (int stage = 1; stage <= settings.source_stages && solved; ++stage) {
        source_scale = static_cast<double>(stage) / settings.source_stages;
        for (int i = 0; i < unknowns; ++i) {
            if (held[i]) guess[i] = source_scale * held_value[i];
        }
        solved = attempt(guess);
    }
    source_scale = 1.0;
    if (solved && settings.source_stages > 0 && attempt(guess)) {
        x = guess;
        return;
    }

    throw Error(label + ": no DC solution after Newton, " + std::to_string(settings.gmin_stages) +
                " shunt stages and " + std::to_string(settings.source_stages) + " source stages");
}

// ------------------------------------------------------------------
// Time stepping
// ------------------------------------------------------------------
// The third derivative of charge comes from the second divided difference of
// its slope over the last three points. Straddling a source corner inflates
// it, which only shortens the steps after the corner. A node's capacitance is
// floored at a tenth of its start value so that a table artefact near zero
// cannot collapse the step.
double Transient::Engine::truncation_ratio(double h, double new_time,
                                           const Eigen::VectorXd& new_slope,
                                           const Point& point) const {
    double ratio = 0.0;
    for (int i = 0; i < unknowns; ++i) {
        const double older = (slope[i] - slope_before[i]) / (time - time_before);
        const double newer = (new_slope[i] - slope[i]) / h;
        const double third = 2.0 * (newer - older) / (new_time - time_before);
        const double error = std::abs(h * h * h / 12.0 * third);
        const double capacitance = std::max(point.dcharge[diagonal[i]], 0.1 * start_capacitance[i]);
        const double tolerance = settings.truncation_volts * capacitance + kChargeFloor;
        ratio = std::max(ratio, error / tolerance);
    }
    return ratio;
}

void Transient::Engine::record(double h, const Point& before) {
    waves.time.push_back(time);
    for (int i = 0; i < unknowns; ++i) traces[i]->push_back(x[i]);
    for (size_t k = 0; k < sources.size(); ++k) {
        const int net = unknowns + static_cast<int>(k);
        traces[net]->push_back(sources[k].at(time));
        double delivered = 0.0;
        if (h > 0.0) {
            delivered = charge_traces[k]->back() + present.charge[net] - before.charge[net] +
                        0.5 * h * (present.current[net] + before.current[net]);
        }
        charge_traces[k]->push_back(delivered);
    }
}

void Transient::Engine::run_until(double stop) {
    if (!(stop > time) || !std::isfinite(stop)) {
        throw Error(label + ": run end " + format(stop) + " s is not after " + format(time) + " s");
    }
    const double min_step = settings.min_step_fraction * stop;

    // Breakpoints of this run
    std::vector<double> marks;
    for (double mark : breakpoints) {
        if (mark > time + min_step && mark < stop - min_step) marks.push_back(mark);
    }
    marks.push_back(stop);

    if (step <= 0.0) {
        step = settings.first_step_fraction * (marks.front() - time);
        time_before = time - step;
    }

    size_t next = 0;
    Point point;
    while (time < stop) {
        while (marks[next] <= time) ++next;
        const double target = marks[next];

        // Step that lands on the next corner or splits the gap evenly
        double h = step;
        bool lands = false;
        if (h >= target - time) {
            h = target - time;
            lands = true;
        } else if (2.0 * h > target - time) {
            h = 0.5 * (target - time);
        }
        if (h < min_step) {
            throw Error(label + ": time step " + format(h) + " s below the minimum " +
                        format(min_step) + " s at t = " + format(time) + " s");
        }
        if (statistics.steps >= settings.step_limit) {
            throw Error(label + ": step limit " + std::to_string(settings.step_limit) +
                        " reached at t = " + format(time) + " s");
        }
        const double new_time = lands ? target : time + h;

        // Newton from a linear prediction
        Eigen::VectorXd guess = x;
        if (last_step > 0.0) guess += (x - last_x) * (h / last_step);
        if (!newton(guess, new_time, 0.5 * h, &present, point, statistics.newton_iterations)) {
            ++statistics.rejected;
            step = h / 8.0;
            continue;
        }

        // Truncation check
        const Eigen::VectorXd new_slope = -point.current.head(unknowns);
        const double ratio = truncation_ratio(h, new_time, new_slope, point);
        if (!(ratio <= 1.0)) {
            ++statistics.rejected;
            step = h * std::clamp(0.9 * std::cbrt(1.0 / ratio), 0.1, 0.9);
            continue;
        }

        // Accept
        slope_before = slope;
        time_before = time;
        slope = new_slope;
        last_x = x;
        last_step = h;
        x = guess;
        time = new_time;
        std::swap(present, point);
        record(h, point);
        ++statistics.steps;
        statistics.smallest_step =
            statistics.steps == 1 ? h : std::min(statistics.smallest_step, h);
        step = ratio > 0.0 ? h * std::min(2.0, 0.9 * std::cbrt(1.0 / ratio)) : 2.0 * h;
    }
}

// ------------------------------------------------------------------
// Public wrappers
// ------------------------------------------------------------------
Transient::Transient(const Circuit& circuit, const SolverSettings& settings,
                     const std::string& label, const std::map<std::string, double>& initial)
    : engine_(std::make_unique<Engine>(circuit, settings, label, initial)) {}

Transient::~Transient() = default;

void Transient::run_until(double stop) { engine_->run_until(stop); }
double Transient::now() const { return engine_->time; }
const Waveforms& Transient::waveforms() const { return engine_->waves; }
const SolverStatistics& Transient::statistics() const { return engine_->statistics; }

Waveforms simulate(const Circuit& circuit, double stop, const SolverSettings& settings,
                   const std::string& label) {
    Transient run(circuit, settings, label);
    run.run_until(stop);
    return run.waveforms();
}

std::map<std::string, double> operating_point(const Circuit& circuit,
                                              const SolverSettings& settings,
                                              const std::string& label, double time) {
    Circuit frozen = circuit;
    for (auto& [net, pwl] : frozen.sources) {
        check_pwl(pwl, net, label);
        pwl = Pwl::constant(pwl.at(time));
    }
    Transient run(frozen, settings, label);
    std::map<std::string, double> levels;
    for (const auto& [net, trace] : run.waveforms().voltage) levels[net] = trace.front();
    return levels;
}

}  // namespace oa
