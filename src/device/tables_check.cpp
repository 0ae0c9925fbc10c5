// ------------------------------------------------------------------
// tables_check.cpp  Device tables against fresh ngspice points
// ------------------------------------------------------------------
#include "device/tables_check.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>
#include <unordered_map>

#include "common/error.hpp"
#include "common/kit.hpp"
#include "common/spice_run.hpp"
#include "common/workers.hpp"
#include "deck/deck.hpp"
#include "device/device_library.hpp"
#include "device/device_sweep.hpp"

namespace oa {

namespace {

constexpr double kPmosBulk = 1.2;           // V, rail of the PMOS bulk in the lookup
constexpr double kOffGridMargin = 0.003;    // V, least distance of a point from a grid plane
constexpr double kNearDiagonal  = 0.05;     // V, |vd - vs| of a near-diagonal point

const char* kTerminalName[3] = {"g", "d", "s"};
const char  kCheckRaw[]      = "check.raw";

double type_sign(MosType type) { return type == MosType::Pmos ? -1.0 : 1.0; }

std::string format(const char* pattern, double value) {
    char text[48];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

}  // namespace

// ------------------------------------------------------------------
// Limit logic
// ------------------------------------------------------------------

double current_error(double table, double reference) {
    if (!std::isfinite(table) || !std::isfinite(reference)) {
        throw Error("current comparison with a non-finite value");
    }
    const double allowance = std::max(kCurrentRelative * std::abs(reference), kCurrentAbsolute);
    return std::abs(table - reference) / allowance;
}

double capacitance_error(double table, double reference) {
    if (!std::isfinite(table) || !std::isfinite(reference) || reference == 0.0) {
        throw Error("capacitance comparison without a finite, non-zero reference");
    }
    return std::abs(std::abs(table) - std::abs(reference)) /
           (kCapacitanceRelative * std::abs(reference));
}

void Worst::offer(double candidate, const std::string& label) {
    if (!std::isfinite(candidate)) throw Error("worst of a non-finite value at " + label);
    if (!seen || candidate > value) {
        value = candidate;
        where = label;
        seen = true;
    }
}

// ------------------------------------------------------------------
// Check points
// ------------------------------------------------------------------

std::vector<CheckPoint> check_points(const std::vector<GridAxis>& axes) {
    const double gates[] = {0.117, 0.283, 0.363, 0.438, 0.588, 0.761, 0.937, 1.163, 1.187};
    const double sources[] = {0.013, 0.163, 0.413};
    // The last three sit inside the diagonal band, one under its first node
    const double drains[] = {0.021, -0.033, 0.007, -0.043, 0.157, 0.366, 0.717,
                             0.001, -0.0035, 0.0085};
    if (axes.empty()) throw Error("check points need a grid");

    // Points inside every axis only, so a low supply keeps the points of its own range
    auto inside = [&axes](double value) {
        for (const auto& axis : axes) {
            if (value <= axis.start || value >= axis.stop()) return false;
        }
        return true;
    };

    std::vector<CheckPoint> points;
    for (double vg : gates) {
        for (double vs : sources) {
            for (double vds : drains) {
                CheckPoint point{vg, vs + vds, vs, ""};
                if (!inside(point.vg) || !inside(point.vd) || !inside(point.vs)) continue;
                const double vgs = vg - vs;
                if (vgs < 0.4) {
                    point.region = "subthreshold";
                } else if (std::abs(vds) < vgs - 0.45) {
                    point.region = "linear";
                } else {
                    point.region = "saturation";
                }
                points.push_back(point);
            }
        }
    }

    // Every point must sit between grid planes on every axis
    for (const auto& point : points) {
        for (double value : {point.vg, point.vd, point.vs}) {
            for (const auto& axis : axes) {
                const double offset = (value - axis.start) / axis.step;
                const double distance = std::abs(offset - std::round(offset)) * axis.step;
                if (distance < kOffGridMargin) {
                    throw Error("check point " + format("%.4f", value) +
                                " V lies on a device grid plane");
                }
            }
        }
    }

    // Subthreshold and near-diagonal points in every range
    int subthreshold = 0, near_diagonal = 0;
    for (const auto& point : points) {
        subthreshold += point.region == "subthreshold";
        near_diagonal += std::abs(point.vd - point.vs) < kNearDiagonal;
    }
    if (subthreshold == 0 || near_diagonal == 0) {
        throw Error("device grid to " + format("%.3f", axes.front().stop()) +
                    " V holds no subthreshold or near-diagonal check point");
    }
    return points;
}

// ------------------------------------------------------------------
// Reference runs
// ------------------------------------------------------------------

std::vector<Reference> read_check_output(const std::vector<RawPlot>& plots, std::size_t count) {
    if (plots.size() != 4) {
        throw Error("check output has " + std::to_string(plots.size()) +
                    " plots, expected an operating point and three AC runs");
    }
    if (plots[0].is_complex || plots[0].points != 1) {
        throw Error("check output does not start with one operating point");
    }
    const double omega = 2.0 * M_PI * kChargeFrequency;
    std::vector<Reference> references(count);

    for (std::size_t plot_index = 0; plot_index < plots.size(); ++plot_index) {
        const RawPlot& plot = plots[plot_index];
        if (plot_index > 0 && (!plot.is_complex || plot.points != 1)) {
            throw Error("check AC plot " + std::to_string(plot_index) + " is not one complex point");
        }
        std::unordered_map<std::string, std::size_t> index;
        for (std::size_t k = 0; k < plot.variables.size(); ++k) {
            std::string name = plot.variables[k];
            for (auto& character : name) character = static_cast<char>(std::tolower(character));
            index[name] = k;
        }
        for (std::size_t k = 0; k < count; ++k) {
            for (int t = 0; t < 3; ++t) {
                const std::string name =
                    std::string("i(v") + kTerminalName[t] + std::to_string(k) + ")";
                auto found = index.find(name);
                if (found == index.end()) throw Error("check output has no vector " + name);

                // Branch currents flow into the sources, so the device sees their negative
                if (plot_index == 0) {
                    references[k].current[t] = -plot.value(0, found->second);
                } else if (static_cast<int>(plot_index) - 1 == t) {
                    references[k].capacitance[t] =
                        -plot.complex_value(0, found->second).imag() / omega;
                }
            }
        }
    }
    return references;
}

std::string render_check_deck(const Geometry& geometry, const std::string& process,
                              double temp_c, const std::vector<CheckPoint>& points) {
    const double sign = type_sign(geometry.type);
    std::ostringstream devices, analyses;
    for (std::size_t k = 0; k < points.size(); ++k) {
        const double level[3] = {points[k].vg, points[k].vd, points[k].vs};
        for (int t = 0; t < 3; ++t) {
            devices << "v" << kTerminalName[t] << k << " " << kTerminalName[t] << k << " 0 dc "
                    << spice_number(sign * level[t]) << " ac 0\n";
        }
        devices << "x" << k << " d" << k << " g" << k << " s" << k << " 0 " << geometry.model()
                << " " << geometry.spice_parameters() << "\n";
    }
    const std::string frequency = spice_number(kChargeFrequency);
    for (int t = 0; t < 3; ++t) {
        for (std::size_t k = 0; k < points.size(); ++k) {
            analyses << "alter v" << kTerminalName[t] << k << " ac = 1\n";
        }
        analyses << "ac lin 1 " << frequency << " " << frequency << "\n"
                 << "write " << kCheckRaw << "\n"
                 << "destroy all\n";
        for (std::size_t k = 0; k < points.size(); ++k) {
            analyses << "alter v" << kTerminalName[t] << k << " ac = 0\n";
        }
    }

    return render_template(spice_template("device_check.sp"),
                           {{"section", kit::mos_section(process)},
                            {"temp", spice_number(temp_c)},
                            {"devices", devices.str()},
                            {"analyses", analyses.str()},
                            {"raw", kCheckRaw}});
}

std::vector<Reference> reference_points(const Geometry& geometry, const std::string& process,
                                        double temp_c, const std::vector<CheckPoint>& points,
                                        const std::filesystem::path& folder) {
    const auto raw = folder / kCheckRaw;
    std::filesystem::remove(raw);
    run_ngspice(folder, "check.sp", render_check_deck(geometry, process, temp_c, points));
    return read_check_output(read_raw(raw), points.size());
}

// ------------------------------------------------------------------
// Comparison
// ------------------------------------------------------------------

bool compare_table(const DeviceTable& table, const std::vector<CheckPoint>& points,
                   const std::vector<Reference>& references, std::ostream& out) {
    if (points.size() != references.size() || points.empty()) {
        throw Error("tables check has " + std::to_string(references.size()) + " references for " +
                    std::to_string(points.size()) + " points");
    }
    const bool pmos = table.geometry().type == MosType::Pmos;
    const double bulk = pmos ? kPmosBulk : 0.0;
    const double sign = pmos ? -1.0 : 1.0;

    Worst current_worst[3], capacitance_worst[3];
    out << "table " << table.geometry().key() << " at " << table.temperature() << " C, grid to "
        << format("%.2f", table.top()) << " V, " << points.size() << " points\n";
    out << "  point  region        vg      vd      vs    "
           " Ig err  Id err  Is err   Cgg err Cdd err Css err\n";
    for (std::size_t k = 0; k < points.size(); ++k) {
        const CheckPoint& point = points[k];
        const TerminalEval eval = table.evaluate(bulk + sign * point.vg, bulk + sign * point.vd,
                                                 bulk + sign * point.vs, bulk);
        char label[96];
        std::snprintf(label, sizeof label, "point %zu (%s, vg %.3f vd %.3f vs %.3f)", k,
                      point.region.c_str(), point.vg, point.vd, point.vs);
        char line[200];
        std::snprintf(line, sizeof line, "  %5zu  %-12s %6.3f  %6.3f  %6.3f  ", k,
                      point.region.c_str(), point.vg, point.vd, point.vs);
        out << line;
        for (int t = 0; t < 3; ++t) {
            const double error = current_error(eval.current[t], references[k].current[t]);
            current_worst[t].offer(error, label);
            out << format(" %6.3f", error) << " ";
        }
        out << " ";
        for (int t = 0; t < 3; ++t) {
            const double error = capacitance_error(eval.dcharge[t][t], references[k].capacitance[t]);
            capacitance_worst[t].offer(error, label);
            out << format(" %6.3f", error) << " ";
        }
        out << "\n";
    }

    // Worst of each kind
    bool pass = true;
    const char* current_name[3] = {"gate current", "drain current", "source current"};
    const char* capacitance_name[3] = {"gate capacitance", "drain capacitance",
                                       "source capacitance"};
    auto summary = [&](const char* name, const Worst& worst) {
        const bool within = worst.seen && worst.value <= 1.0;
        pass &= within;
        out << "  worst " << name << format(" %.3f", worst.value) << " of limit at " << worst.where
            << (within ? "" : "  FAIL") << "\n";
    };
    for (int t = 0; t < 3; ++t) summary(current_name[t], current_worst[t]);
    for (int t = 0; t < 3; ++t) summary(capacitance_name[t], capacitance_worst[t]);
    return pass;
}

int run_tables_check(const std::vector<Geometry>& geometries, const std::string& process,
                     double temp_c, double vdd, std::ostream& out) {
    try {
        if (geometries.empty()) throw Error("tables check has no geometry");
        DeviceLibrary library;
        library.prepare(geometries, process, temp_c, vdd);
        const auto points = check_points({device_current_axis(vdd), device_charge_axis(vdd)});

        std::vector<std::vector<Reference>> references(geometries.size());
        run_jobs(geometries.size(), worker_count(), [&](std::size_t index, int worker) {
            const auto folder =
                kit::run_root() / "device_check" / ("w" + std::to_string(worker));
            references[index] =
                reference_points(geometries[index], process, temp_c, points, folder);
        });

        bool pass = true;
        for (std::size_t index = 0; index < geometries.size(); ++index) {
            pass &= compare_table(*library.table(geometries[index], process, temp_c, vdd), points,
                                  references[index], out);
        }
        out << "tables check " << (pass ? "PASS" : "FAIL") << "\n";
        return pass ? 0 : 1;
    } catch (const std::exception& error) {
        out << "tables check FAIL: " << error.what() << "\n";
        return 1;
    }
}

}  // namespace oa
