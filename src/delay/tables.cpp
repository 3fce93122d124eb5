#include "delay/tables.h"

#include <algorithm>
#include <cmath>
#include <map>
#include <string>

#include "error.h"

namespace zoset::delay {

namespace {

// Interval of a sorted index holding x; throws outside the index
size_t interval(const std::vector<double>& index, double x, const char* axis)
{
    if (index.size() < 2)
        throw Error(std::string("interpolation needs two points on ") + axis);
    if (!(x >= index.front() && x <= index.back()))
        throw Error(std::string("interpolation point outside the table on ") + axis);
    auto upper = std::upper_bound(index.begin(), index.end(), x);
    size_t i = static_cast<size_t>(upper - index.begin());
    if (i == 0)
        i = 1;
    if (i >= index.size())
        i = index.size() - 1;
    return i - 1;
}

void check(const model::Table& table)
{
    if (table.values.size() != table.index_1.size())
        throw Error("table rows do not match index_1");
    for (const auto& row : table.values)
        if (row.size() != table.index_2.size())
            throw Error("table columns do not match index_2");
}

}  // namespace

double interpolate(const model::Table& table, double x, double y)
{
    check(table);
    size_t i = interval(table.index_1, x, "index_1");
    size_t j = interval(table.index_2, y, "index_2");
    double x0 = table.index_1[i], x1 = table.index_1[i + 1];
    double y0 = table.index_2[j], y1 = table.index_2[j + 1];
    double u = (x - x0) / (x1 - x0);
    double v = (y - y0) / (y1 - y0);
    const auto& values = table.values;
    return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] +
           (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1];
}

double Bound::limit(double value) const { return std::max(share * std::abs(value), absolute); }

Refined refine(const Measure& measure, std::vector<double> slews, std::vector<double> loads,
               const Bound& bound, int rounds)
{
    if (slews.size() < 2 || loads.size() < 2)
        throw Error("delay grid needs at least two slews and two loads");
    std::map<std::pair<double, double>, Entry> done;
    Refined result;
    auto run = [&](double slew, double load) {
        auto key = std::make_pair(slew, load);
        auto found = done.find(key);
        if (found != done.end())
            return found->second;
        Entry entry = measure(slew, load);
        if (!std::isfinite(entry.delay) || !std::isfinite(entry.transition))
            throw Error("delay run gave a value that is not a number");
        ++result.runs;
        done.emplace(key, entry);
        return entry;
    };

    for (int round = 0;; ++round) {
        model::Table delay{slews, loads, {}};
        model::Table transition{slews, loads, {}};
        for (double slew : slews) {
            std::vector<double> delay_row, transition_row;
            for (double load : loads) {
                Entry entry = run(slew, load);
                delay_row.push_back(entry.delay);
                transition_row.push_back(entry.transition);
            }
            delay.values.push_back(delay_row);
            transition.values.push_back(transition_row);
        }

        // Cell centres
        std::vector<double> new_slews, new_loads;
        result.worst_share = 0;
        for (size_t i = 0; i + 1 < slews.size(); ++i) {
            for (size_t j = 0; j + 1 < loads.size(); ++j) {
                double slew = (slews[i] + slews[i + 1]) / 2;
                double load = (loads[j] + loads[j + 1]) / 2;
                Entry direct = run(slew, load);
                double delay_miss = std::abs(interpolate(delay, slew, load) - direct.delay) / bound.limit(direct.delay);
                double slew_miss = std::abs(interpolate(transition, slew, load) - direct.transition) /
                                   bound.limit(direct.transition);
                double miss = std::max(delay_miss, slew_miss);
                result.worst_share = std::max(result.worst_share, miss);
                if (miss > 1) {
                    new_slews.push_back(slew);
                    new_loads.push_back(load);
                }
            }
        }
        if (new_slews.empty() || round >= rounds) {
            result.delay = delay;
            result.transition = transition;
            return result;
        }
        for (double slew : new_slews)
            if (std::find(slews.begin(), slews.end(), slew) == slews.end()) {
                slews.push_back(slew);
                ++result.added_slews;
            }
        for (double load : new_loads)
            if (std::find(loads.begin(), loads.end(), load) == loads.end()) {
                loads.push_back(load);
                ++result.added_loads;
            }
        std::sort(slews.begin(), slews.end());
        std::sort(loads.begin(), loads.end());
    }
}

}  // namespace zoset::delay
