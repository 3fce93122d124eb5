#pragma once

#include <optional>
#include <string>

namespace zoset::cache {

std::string sha256_hex(const std::string& text);

// Evaluation results on disk, one small file per key under a folder
class Store {
public:
    explicit Store(std::string folder);

    std::optional<std::string> get(const std::string& key) const;
    void put(const std::string& key, const std::string& value) const;

    const std::string& folder() const { return folder_; }

private:
    std::string path(const std::string& key) const;

    std::string folder_;
};

}  // namespace zoset::cache
