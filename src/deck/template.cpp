#include "deck/template.h"

#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "error.h"

namespace zoset::deck {

std::string fill(const std::string& text, const std::map<std::string, std::string>& values,
                 const std::string& origin)
{
    std::string result;
    std::set<std::string> used;
    size_t position = 0;
    while (true) {
        size_t open = text.find('{', position);
        if (open == std::string::npos) {
            result.append(text, position, std::string::npos);
            break;
        }
        size_t close = text.find('}', open);
        if (close == std::string::npos)
            throw Error(origin + ": unterminated placeholder");
        std::string name = text.substr(open + 1, close - open - 1);
        auto found = values.find(name);
        if (found == values.end())
            throw Error(origin + ": no value for {" + name + "}");
        result.append(text, position, open - position);
        result += found->second;
        used.insert(name);
        position = close + 1;
    }
    for (const auto& [name, value] : values)
        if (!used.count(name))
            throw Error(origin + ": value '" + name + "' is not used by the template");
    return result;
}

std::string read_file(const std::string& path)
{
    std::ifstream file(path, std::ios::binary);
    if (!file)
        throw Error("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

void write_file(const std::string& path, const std::string& text)
{
    auto parent = std::filesystem::path(path).parent_path();
    if (!parent.empty())
        std::filesystem::create_directories(parent);
    std::ofstream file(path, std::ios::binary);
    if (!file)
        throw Error("cannot write " + path);
    file << text;
    if (!file)
        throw Error("write failed for " + path);
}

}  // namespace zoset::deck
